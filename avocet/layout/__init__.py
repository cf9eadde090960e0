"""Generic layout code (geometry in integer dbu); kit-specific drawing lives in avocet.kits.*."""
