PYTHON ?= .venv/bin/python
VENV := .venv/installed
BUILD := build
CONFIGS := signoff/primitives.toml signoff/channel.toml signoff/channel_crossings.toml signoff/bandgap.toml
JOBS ?= 2

.PHONY: all layouts schematics benches check test signoff pending npn-study ring-study sizing link-study repair-study crossings decision-study clean

all: layouts schematics benches

# the package and its test extras, again whenever pyproject.toml changes
$(VENV): pyproject.toml
	python3.11 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

layouts: $(VENV)
	$(PYTHON) -m gumwood.cli --build $(BUILD) build

schematics: $(VENV)
	$(PYTHON) -m gumwood.cli --build $(BUILD) schematics

benches: $(VENV)
	$(PYTHON) -m gumwood.cli --build $(BUILD) benches

check: $(VENV)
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

npn-study: $(VENV)
	$(PYTHON) studies/npn_ratio.py

ring-study: $(VENV)
	$(PYTHON) studies/ring_contacts.py

sizing: $(VENV)
	$(PYTHON) -m gumwood.sizing
	$(PYTHON) -m gumwood.bandgap_sizing

link-study: $(VENV)
	$(PYTHON) studies/link.py --jobs 2 --report doc/reports/link_study.rst
	$(PYTHON) studies/q2_area.py
	$(PYTHON) studies/vref_window.py

repair-study: $(VENV)
	$(PYTHON) studies/channel_repair.py --jobs 2 --report doc/reports/channel_repair.rst

crossings: schematics benches
	$(PYTHON) studies/crossings.py --jobs $(JOBS)

decision-study: schematics benches
	$(PYTHON) studies/decision.py --jobs $(JOBS) --all --resume --report doc/reports/decision_study.rst
