# RING PHASE NOISE WITH ITS BIAS, ONE CORNER
# A design aid for the osc and bias cells, run from a configuration under build/ that includes the project's.
RINGNOISE_DIR := build/ringnoise
CORNER ?= tt

define RINGNOISE_TOML
include = "signoff/guelo.toml"

[[bench]]
name = "ringnoise"
command = "python3 -m guelo.ringnoise"
cell = ["bias", "osc", "outbuf"]
minutes = 30
endef
export RINGNOISE_TOML

ring-noise: venv cells
	mkdir -p $(RINGNOISE_DIR)
	printf '%s\n' "$$RINGNOISE_TOML" > $(RINGNOISE_DIR)/ringnoise.toml
	signoff sim $(RINGNOISE_DIR)/ringnoise.toml ringnoise --corner $(CORNER) --out $(RINGNOISE_DIR)/$(CORNER)

.PHONY: ring-noise
