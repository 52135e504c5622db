# WHITE-NOISE CHECK OF THE RING'S IMPULSE SENSITIVITY
# trnoise cannot be seeded, so the check runs here and not in CI, from a configuration under build/
# that includes the project's.
NOISECHECK_DIR := build/noisecheck

define NOISECHECK_TOML
include = "signoff/guelo.toml"

[[bench]]
name = "noisecheck"
command = "python3 -m guelo.noisecheck"
cell = ["bias", "osc", "outbuf"]
minutes = 30
endef
export NOISECHECK_TOML

noise-check: venv cells
	mkdir -p $(NOISECHECK_DIR)
	printf '%s\n' "$$NOISECHECK_TOML" > $(NOISECHECK_DIR)/noisecheck.toml
	signoff sim $(NOISECHECK_DIR)/noisecheck.toml noisecheck --corner tt --out $(NOISECHECK_DIR)/run

.PHONY: noise-check
