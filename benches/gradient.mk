# Gradient bench tests

.PHONY: gradient-test

gradient-test:
	tclsh tests/gradient.test
