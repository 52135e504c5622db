# CROSSINGS OF SUPPLY, TEMPERATURE AND PASSIVES
CROSSINGS_DIR := build/crossings
CROSSINGS_CONFIG := $(CROSSINGS_DIR)/crossings.toml
CROSSINGS_BENCHES := pump lsi maxrate detectors bias_op
CROSSINGS_NAMES := ss_cold ff_hot ss_lowrc ff_highrc

crossing_ss_cold := --corner ss --at temp=-40 --at vdd=1.71
crossing_ff_hot := --corner ff --at temp=125 --at vdd=1.71
crossing_ss_lowrc := --corner ss_lowrc
crossing_ff_highrc := --corner ff_highrc

# The sign-off corners pair slow transistors with high res and cap and fast with low, so the
# passives crossings need corners of their own. They live in a configuration under build/
# that includes the project's, because every corner of the project's configuration runs in CI.
define CROSSINGS_TOML
include = "signoff/guelo.toml"

[[corner]]
name = "ss_lowrc"
process = "ss"
vdd = 1.71
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ff_highrc"
process = "ff"
vdd = 1.89
temp = -40
res = "high"
cap = "high"

# PFD, pump and BBPD deck of the model bench at gain code 4, vprop loaded by 25 kohm and 160 fF
[[bench]]
name = "detectors"
cell = ["bias", "pfd", "pump", "lsi", "bbpd"]
minutes = 20
command = '''python3 -c "
from guelo import loopbench as lb
from guelo import blocks
figures, seconds = blocks.detectors(lb.Corner.from_env(), 4, (25e3, 160e-15))
for name, key, scale in (('pfd_reset_ps', 'pfd_reset', 1e12), ('bbpd_offset_ps', 'bbpd_offset', 1e12),
                         ('pump_balance_ps', 'balance', 1e12), ('bbpd_decision_ps', 'decision', 1e12),
                         ('ip_pulse_ua', 'pulse_current', 1e6)):
    print(f'{name} = {figures[key] * scale:.3f}')
print(f'cpu_s = {seconds:.1f}')
"'''

[[bench]]
name = "bias_op"
deck = "tests/cases/bias_op.sp"
post = "python3 -m guelo.cpu"
endef

.PHONY: crossings

$(CROSSINGS_DIR):
	mkdir -p $@

$(CROSSINGS_CONFIG): mk/crossings.mk | $(CROSSINGS_DIR)
	$(file >$@,$(CROSSINGS_TOML))
	signoff validate $@

# One simulation at a time, whatever -j says, and every run even after a miss. The target
# fails at the end when any run missed a row or could not run.
crossings: venv cells $(CROSSINGS_CONFIG)
	@rm -f $(CROSSINGS_DIR)/summary.txt; \
	for crossing in $(CROSSINGS_NAMES); do \
	  case $$crossing in \
	    ss_cold) settings="$(crossing_ss_cold)";; \
	    ff_hot) settings="$(crossing_ff_hot)";; \
	    ss_lowrc) settings="$(crossing_ss_lowrc)";; \
	    ff_highrc) settings="$(crossing_ff_highrc)";; \
	  esac; \
	  for bench in $(CROSSINGS_BENCHES); do \
	    run=$(CROSSINGS_DIR)/$${bench}_$$crossing; \
	    echo "== $$bench at $$crossing: $$settings"; \
	    signoff sim $(CROSSINGS_CONFIG) $$bench $$settings -j 1 --out $$run >$$run.out 2>&1; \
	    status=$$?; \
	    mkdir -p $$run; \
	    mv $$run.out $$run/sim.out; \
	    tail -n 4 $$run/sim.out; \
	    echo "$$bench $$crossing $$status" >>$(CROSSINGS_DIR)/summary.txt; \
	  done; \
	done; \
	failed=$$(awk '$$3 != 0' $(CROSSINGS_DIR)/summary.txt); \
	if [ -n "$$failed" ]; then \
	  echo "== runs that missed a row or could not run (bench, crossing, exit status)"; \
	  echo "$$failed"; \
	  exit 1; \
	fi
