# Lock of the multiplier

<!-- lock study: from here -->
An older section without its closing mark.
