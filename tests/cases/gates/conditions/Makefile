# Fixture: the conditions block of the kit's top-level Makefile, as the lead will write it.
# speccheck's tests compare these with spec/spec.toml [conditions].
PDK ?= sky130A
VDD = 1.2
CORNERS = tt ss ff
TEMP_tt = 27
TEMP_ss = 85
TEMP_ff = -40
MODELS = $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice

all: measure
	echo VDD = 3.3   # a recipe line, not a variable

measure: export TEMP_ss = 0
