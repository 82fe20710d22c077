# Sovita pad models

ALL := sg13g2_IOPadOut4mA sg13g2_IOPadOut16mA sg13g2_IOPadOut30mA \
	sg13g2_IOPadTriOut4mA sg13g2_IOPadTriOut16mA sg13g2_IOPadTriOut30mA \
	sg13g2_IOPadInOut4mA sg13g2_IOPadInOut16mA sg13g2_IOPadInOut30mA
SAMPLE := sg13g2_IOPadOut4mA sg13g2_IOPadTriOut16mA sg13g2_IOPadInOut30mA
PINS ?=
PADS ?= $(ALL)
JOBS ?= 2
PYTHON := build/venv/bin/python

# The CI sample is written and trained here, so that make test leaves a user's build alone
CI := build/ci

# Models of the second kit are written and signed off here
SKY130 := build/sky130
SKY130_ALL := sky130_fd_io__top_gpiov2_strong sky130_fd_io__top_gpiov2_strong_slow

# Models of the second kit that miss a row of signoff/sky130_fd_io.toml, left out of the
# file and listed on signoff/pending with their errors. Give SKY130_LEFT_OUT= on the
# command line to write and judge them all, as reports/sky130-gpiov2.md did.
SKY130_LEFT_OUT ?= sky130_fd_io__top_gpiov2_strong sky130_fd_io__top_gpiov2_strong_slow
SKY130_WRITTEN := $(filter-out $(SKY130_LEFT_OUT),$(SKY130_ALL))

.PHONY: ibis surrogate test unit venv signoff sky130 release bench clean

ibis:
	tclsh bin/sovita ibis -pads "$(PADS)" $(if $(PINS),-pins $(PINS)) -jobs $(JOBS)

surrogate:
	tclsh bin/sovita surrogate -pads "$(PADS)" -jobs $(JOBS)

venv: build/venv/done

build/venv/done: benches/requirements.txt
	rm -rf build/venv
	/usr/bin/python3 -m venv build/venv
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r benches/requirements.txt
	touch $@

unit: venv
	tclsh tests/all.tcl
	$(PYTHON) -m unittest discover -s tests/bench -v

# CI sample, written afresh and signed off
signoff: venv
	tclsh bin/sovita ibis -pads "$(SAMPLE)" -pins tests/cases/pins/ci_sample.pins -jobs $(JOBS) -build $(CI)
	tclsh tests/written.tcl $(CI) $(firstword $(SAMPLE))
	rm -rf $(CI)/surrogate
	tclsh bin/sovita surrogate -pads "$(SAMPLE)" -jobs $(JOBS) -build $(CI)
	tclsh tests/trained.tcl $(CI) $(firstword $(SAMPLE))
	signoff run signoff/sg13g2_io.toml

# The gpiov2 models of sky130_fd_io, written and signed off. It is not part of make test,
# because its runs take more CPU than the CI step's budget (signoff/pending).
sky130: venv
	@test -n "$(SKY130_WRITTEN)" || { echo "sky130: every model is left out (SKY130_LEFT_OUT), and signoff/pending gives their errors" >&2; exit 1; }
	tclsh bin/sovita ibis -kit sky130_fd_io -pads "$(SKY130_WRITTEN)" -jobs $(JOBS) -build $(SKY130)
	signoff run signoff/sky130_fd_io.toml

# All nine pads in build, judged as a variant of the same configuration, and the models
# of sky130_fd_io beside them
release: venv
	tclsh bin/sovita ibis -pads "$(ALL)" -pins tests/cases/pins/release.pins -jobs $(JOBS)
	tclsh bin/sovita surrogate -pads "$(ALL)" -jobs $(JOBS)
	signoff run signoff/sg13g2_io.toml -D pads="$(ALL)" -D build=build
	@test -n "$(SKY130_WRITTEN)" || { echo "release: every sky130_fd_io model is left out (SKY130_LEFT_OUT), and signoff/pending gives their errors" >&2; exit 1; }
	tclsh bin/sovita ibis -kit sky130_fd_io -pads "$(SKY130_WRITTEN)" -jobs $(JOBS)
	signoff run signoff/sky130_fd_io.toml -D build=build

test:
	tclsh tests/untouched.tcl record $(CI)/untouched.txt
	$(MAKE) unit signoff
	tclsh tests/untouched.tcl compare $(CI)/untouched.txt

bench:
	tclsh tests/benchmark.tcl -pads "$(ALL)"

clean:
	rm -rf build
