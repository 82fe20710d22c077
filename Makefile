# Sovita pad models

PADS ?= sg13g2_IOPadOut16mA sg13g2_IOPadTriOut16mA
JOBS ?= 2
PYTHON := build/venv/bin/python

.PHONY: ibis test unit venv signoff clean

ibis:
	tclsh bin/sovita ibis -pads "$(PADS)" -jobs $(JOBS)

venv: build/venv/done

build/venv/done: benches/requirements.txt
	rm -rf build/venv
	/usr/bin/python3 -m venv build/venv
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r benches/requirements.txt
	touch $@

unit: venv
	tclsh tests/all.tcl
	$(PYTHON) -m unittest discover -s tests/bench -v

signoff: venv ibis
	signoff run signoff/sg13g2_io.toml

test: unit signoff

clean:
	rm -rf build
