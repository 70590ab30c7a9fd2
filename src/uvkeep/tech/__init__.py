"""uvkeep's laygo2 technology."""
