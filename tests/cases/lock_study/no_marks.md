# Lock of the multiplier

The section of the lock study has no marks in this report.
