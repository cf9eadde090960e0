"""Generic layout helpers (geometry in integer dbu); kit-specific drawing lives in avocet.kits.*."""
