VENV = build/venv
SIGNOFF ?= signoff
SPEC ?= specs/rsd6_sg13g2.toml
OUT ?= build
WORKERS ?= 2
# nproc reads OMP_NUM_THREADS, which is 1 below
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

# The venv of .ci/run holds scipy and optuna, which the system's python3 lacks.
# Its bin goes first on PATH too, because the sign-off's post scripts call
# python3 and its LVS calls netgen, which .ci/run links there.
ifneq ($(wildcard $(VENV)/bin/python),)
PYTHON ?= $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
else
PYTHON ?= python3
endif

LIMITS = signoff/rsd_cell.limits.toml
CONFIG = signoff/rsd_cell.toml
UNACYC = $(PYTHON) -m unacyc
TIMES = $(OUT)/times.txt
VERDICT = $(OUT)/signoff.out
REPORTS = $(OUT)/signoff/rsd_cell

export PDK_ROOT ?= /opt/pdk
export OMP_NUM_THREADS = 1

SHELL := /bin/bash
.DELETE_ON_ERROR:
.PHONY: build test pytest signoff clean FORCE

# SOURCES OF EACH STEP
TABLE_SOURCES = $(LIMITS) unacyc/kit.py unacyc/sim.py unacyc/tables.py
SIZING_SOURCES = $(INPUTS) unacyc/spec.py $(wildcard unacyc/sizing/*.py)
NETLIST_SOURCES = unacyc/kit.py unacyc/netlist.py $(wildcard unacyc/benches/*.py)
LAYOUT_SOURCES = unacyc/kit.py $(wildcard unacyc/layout/*.py)

# BUILD
build: $(OUT)/netlist/.done $(OUT)/gds/check.txt

# The hash of the specification and the limits is rewritten only when their
# content or the specification's path changes, so that the build follows
# content rather than file times.
INPUTS = $(OUT)/inputs.sha256
$(INPUTS): FORCE
	@mkdir -p $(OUT); sum="$$(cat $(SPEC) $(LIMITS) | sha256sum | cut -d ' ' -f 1) $(SPEC)"; \
	[ "$$(cat $@ 2>/dev/null)" = "$$sum" ] || echo "$$sum" > $@

$(OUT)/tables/.done: $(TABLE_SOURCES)
	$(UNACYC) tables --spec $(SPEC) --out $(OUT) --workers $(WORKERS)

$(OUT)/sizing/record.json: $(OUT)/tables/.done $(SIZING_SOURCES)
	$(UNACYC) size --spec $(SPEC) --out $(OUT)

$(OUT)/netlist/.done: $(OUT)/sizing/record.json $(NETLIST_SOURCES)
	$(UNACYC) netlist --spec $(SPEC) --out $(OUT)

$(OUT)/gds/.done: $(OUT)/sizing/record.json $(LAYOUT_SOURCES)
	$(UNACYC) layout --spec $(SPEC) --out $(OUT)

# the layout check of the matched groups fails the build
$(OUT)/gds/check.txt: $(OUT)/gds/.done
	$(UNACYC) check --spec $(SPEC) --out $(OUT)

# TESTS AND SIGN-OFF
# A part prints its wall time and the CPU time of everything it ran, appends
# "part seconds status" to $(TIMES) and "part cpu_seconds" to $(CPU). The CPU
# time comes from the shell's times builtin, whose second line sums the
# finished children; it is written to a file because a pipe would run it in a
# subshell with no children.
CPU = $(OUT)/cpu.txt
define timed
start=$$(date +%s); $(2); status=$$?; seconds=$$(( $$(date +%s) - start )); \
times > $(OUT)/.times.$(1); cpu=$$(awk '$(CPU_SUM)' $(OUT)/.times.$(1)); rm -f $(OUT)/.times.$(1); \
echo "$(1) $$seconds $$status" >> $(TIMES); echo "$(1) $$cpu" >> $(CPU); \
printf 'time %-8s %6d s  cpu %6d s\n' $(1) $$seconds $$cpu; test $$status -eq 0
endef
CPU_SUM = NR == 2 { for (i = 1; i <= 2; i++) { split($$i, part, "m"); sub("s", "", part[2]); total += part[1] * 60 + part[2] } printf "%d", total }

# Only a last line of SIGNOFF PASS or SIGNOFF OPEN lets the run through. The
# reports of a build go beside it, so that two builds keep their own.
define signoff_run
rm -f $(REPORTS)/report.json; $(SIGNOFF) run $(CONFIG) -D build=$(OUT) --out $(REPORTS) -j $(JOBS) 2>&1 | tee $(VERDICT); \
status=$${PIPESTATUS[0]}; verdict=$$(tail -n 1 $(VERDICT)); \
accepted='^SIGNOFF (PASS|OPEN)([ :]|$$)'; [[ $$status -eq 0 && $$verdict =~ $$accepted ]]
endef

# the time of each check from the sign-off's report.json; an unreadable report fails
CHECK_TIMES = $(PYTHON) -m unacyc.times $(REPORTS)/report.json

test:
	@mkdir -p $(OUT) && rm -f $(VERDICT) && : > $(TIMES) && : > $(CPU)
	@$(call timed,build,$(MAKE) --no-print-directory build)
	@$(call timed,pytest,$(PYTHON) -m pytest -q -n $(JOBS)) || true
	@$(call timed,signoff,$(signoff_run)) || true
	@$(CHECK_TIMES) || echo "checks 0 1" >> $(TIMES)
	@while read part seconds status; do \
	  cpu=$$(awk -v part=$$part '$$1 == part { print $$2 }' $(CPU)); \
	  printf 'time %-8s %6d s  cpu %6s s  %s\n' $$part $$seconds "$${cpu:--}" $$([ $$status = 0 ] && echo passed || echo failed); \
	done < $(TIMES)
	@! grep -q ' [1-9][0-9]*$$' $(TIMES)

pytest:
	$(PYTHON) -m pytest -q -n $(JOBS)

signoff: build
	@$(signoff_run); status=$$?; $(CHECK_TIMES) || status=1; exit $$status

FORCE:

clean:
	rm -rf $(OUT)/tables $(OUT)/sizing $(OUT)/netlist $(OUT)/gds $(OUT)/op $(REPORTS) $(INPUTS) $(TIMES) $(CPU) $(VERDICT)
