PYTHON ?= .venv/bin/python
BUILD := build
CONFIGS := signoff/primitives.toml

.PHONY: all layouts benches check test signoff pending npn-study clean

all: layouts benches

layouts:
	$(PYTHON) -m gumwood.cli --build $(BUILD) build

benches:
	$(PYTHON) -m gumwood.cli --build $(BUILD) benches

check:
	$(PYTHON) -m gumwood.cli --build $(BUILD) check

test: all
	@start=$$(date +%s); $(PYTHON) -m pytest -q || exit 1; echo "pytest took $$(( $$(date +%s) - start )) s"
	$(MAKE) check
	$(MAKE) signoff

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		start=$$(date +%s); \
		signoff run $$config || exit 1; \
		echo "$$config took $$(( $$(date +%s) - start )) s"; \
	done

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD) spec

npn-study:
	$(PYTHON) studies/npn_ratio.py
