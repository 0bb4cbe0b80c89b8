# Coarse trim of the ring

The section of the trim study has no marks in this report.
