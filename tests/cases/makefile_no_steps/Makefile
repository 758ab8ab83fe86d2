# A Makefile that runs no icor module
all:
	echo nothing to build
