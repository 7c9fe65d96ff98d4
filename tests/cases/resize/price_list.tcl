# A price list for tests/resize.sh.
point stack {MN1 0.42 0.25} "the stack's lower nFET long"
