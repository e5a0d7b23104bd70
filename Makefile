PYTHON ?= python3
CONFIG := signoff/bogbean.toml

.PHONY: all pattern test pytest signoff netlists clean

all: pattern

pattern:
	signoff sim $(CONFIG) macro_pattern --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

netlists:
	$(PYTHON) scripts/netlists.py

clean:
	rm -rf build
