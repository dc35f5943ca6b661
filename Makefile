# Maazo build and checks

PYTHON ?= python3
VIN ?= 0.0371
CORNER ?= tt

LOGIC_SOURCES = logic/maazo_weights.sv logic/maazo_control.sv logic/maazo_cosim.sv

.PHONY: all logic weights test convert sample-period signoff overrange clean

all: logic

# Compile the control logic for d_cosim
logic: build/logic/maazo_cosim.vvp

build/logic/maazo_cosim.vvp: $(LOGIC_SOURCES)
	@mkdir -p build/logic
	iverilog -g2012 -o $@ -s maazo_cosim $(LOGIC_SOURCES)

# Regenerate the weights package from the model
weights:
	PYTHONPATH=model $(PYTHON) -m maazo.weights logic/maazo_weights.sv

# Run the project's own tests
test: logic
	$(PYTHON) -m pytest -v tests

# Convert one DC input on transistors at a corner
convert: logic
	signoff sim signoff/maazo.toml conversion --corner $(CORNER) --at vin=$(VIN)

sample-period: logic
	signoff sim signoff/maazo.toml sample_period --corner $(CORNER)

# Sign off every configuration
signoff: logic
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# Record an over-range conversion followed by an in-range one
overrange: logic
	signoff sim signoff/maazo.toml overrange --corner tt
