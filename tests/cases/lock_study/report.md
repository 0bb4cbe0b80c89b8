# Lock of the multiplier

The tracking loop locks the ring to eight times the reference.

<!-- lock study: from here -->
An older section that the study replaces.
<!-- lock study: to here -->

## Notes below the section

This paragraph stays as it is.
