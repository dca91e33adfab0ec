# Gradient bench tests

.PHONY: gradient-test
check: gradient-test

gradient-test:
	tclsh tests/gradient.test
