KITS = sky130 ihp

.PHONY: all sizes check signoff test clean $(addprefix geometry-,$(KITS))

# VIEWS
all: $(addprefix views-,$(KITS))

views-%:
	tclsh netlist/cells.tcl $*
	tclsh layout/run.tcl $*

# SIZING
sizes: $(addprefix sizes-,$(KITS))

sizes-%:
	tclsh design/sizing.tcl $*

# OWN CHECKS AND TESTS
# The geometric check covers every drawn cell; the bare-cell check stands in for lvs on the
# cells that hold no device.
check: $(addprefix geometry-,$(KITS))
	tclsh tests/all.tcl

geometry-%:
	tclsh check/symmetry.tcl $*
	tclsh check/bare_cells.tcl $*

# SIGN-OFF
# Every kit is run even after one fails, so each report is complete.
signoff:
	@status=0; \
	for kit in $(KITS); do \
	    echo "signoff run signoff/topsal_$$kit.toml"; \
	    signoff run signoff/topsal_$$kit.toml || status=1; \
	done; \
	exit $$status

# WHOLE RUN
test:
	@for stage in all check signoff; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$stage; \
	    status=$$?; \
	    echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	    if [ $$status -ne 0 ]; then exit $$status; fi; \
	done

clean:
	rm -rf build
