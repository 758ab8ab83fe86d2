# Not a Makefile: the second line has no separator
this line is not a rule
