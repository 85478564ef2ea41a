# post scripts' known-answer tests
.PHONY: measure-test

measure-test:
	python3 tests/measure_test.py
