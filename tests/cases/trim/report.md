# Coarse trim of the ring

The ring's starving current is set by a 3-bit coarse trim, and the tracking loop takes up what is left within its fine range.

<!-- trim study: from here -->
An older section that the study replaces.
<!-- trim study: to here -->

## Notes below the section

This paragraph stays as it is.
