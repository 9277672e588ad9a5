# ikaringmod build rules

ROOT := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

IVERILOG    ?= iverilog
PYTHON      ?= python3
KLAYOUT     ?= klayout
LOGIC_BUILD ?= $(ROOT)/build/logic
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

LOGIC_RTL := $(addprefix $(ROOT)/rtl/, \
	ikaringmod_sequencer.sv \
	ikaringmod_capture.sv \
	ikaringmod_decoder.sv \
	ikaringmod_difference.sv \
	ikaringmod_decimator.sv \
	ikaringmod_logic.sv \
	ikaringmod_logic_cosim.sv)

.PHONY: all logic layout layout-png clean-logic test convert stage-sweep map lock kick strongarm

all: logic layout

# Icarus image for ngspice d_cosim (instance and .model lines are in the wrapper)
logic: $(LOGIC_BUILD)/ikaringmod_logic.vvp

$(LOGIC_BUILD)/ikaringmod_logic.vvp: $(LOGIC_RTL) $(ROOT)/Makefile
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s ikaringmod_logic_cosim -o $@ $(LOGIC_RTL)

clean-logic:
	rm -rf $(LOGIC_BUILD)

# ring drawn from the kit's PCells
layout: $(ROOT)/build/layout/ikaringmod_ring.gds

$(ROOT)/build/layout/ikaringmod_ring.gds: $(ROOT)/layout/ikaringmod_ring.py
	cd $(ROOT) && KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/ikaringmod_ring.py

# picture of the drawn ring for the design notes
layout-png: layout
	cd $(ROOT) && KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/ikaringmod_ring_png.py

# unit tests, the drawn ring, the whole sign-off, then what stays open
test: logic layout
	cd $(ROOT) && $(PYTHON) -m pytest -q
	cd $(ROOT) && signoff run signoff/ikaringmod_ring.toml
	cd $(ROOT) && signoff run signoff/ikaringmod.toml
	@echo "--- signoff/pending"
	@cat $(ROOT)/signoff/pending

# a -3 dBFS sine converted by the whole circuit at tt, printing its words and SNDR
convert: logic
	cd $(ROOT) && signoff sim signoff/ikaringmod.toml sine_tt --corner tt --out build/convert
	@grep -E '^(words:|word_count|sndr_db)' $(ROOT)/build/convert/spec/sine_tt/tt/post.log

# one ring half stage's charging current at the corner crossings
stage-sweep:
	cd $(ROOT) && $(PYTHON) bench/stage_sweep.py

# ring frequency on a vin by vtp grid at the slow and fast points, and the
# tuning laws fitted to it (about 5 CPU hours with nine input columns)
MAP_CONFIG ?= signoff/ikaringmod.toml
MAP_OUT    ?= runs/map/present
MAP_VINS   ?= 0.5,0.55,0.6,0.65,0.7,0.75,0.8,0.85,0.9
MAP_JOBS   ?= 4

map:
	cd $(ROOT) && signoff sim $(MAP_CONFIG) map --corner slow,fast --at temp=0,105 --at vin=$(MAP_VINS) \
		-j $(MAP_JOBS) --out $(MAP_OUT)
	cd $(ROOT) && PYTHONPATH=python $(PYTHON) -m ikaringmod.ring_map $(MAP_OUT) > $(MAP_OUT)/fit.txt
	cat $(ROOT)/$(MAP_OUT)/fit.txt

# mean ring frequency at inputs around one or more lock crossings, and the
# zone widths from Adler's equation (about 5 CPU minutes a point)
LOCK_CORNERS ?= tt
LOCK_OUT     ?= runs/lock
LOCK_JOBS    ?= 4

lock:
	@test -n "$(LOCK_VINS)" || { echo "lock: set LOCK_VINS to the inputs around the crossing"; exit 1; }
	cd $(ROOT) && signoff sim $(MAP_CONFIG) lock --corner $(LOCK_CORNERS) --at vin=$(LOCK_VINS) \
		-j $(LOCK_JOBS) --out $(LOCK_OUT)
	cd $(ROOT) && PYTHONPATH=python $(PYTHON) -m ikaringmod.lock $(LOCK_OUT) | tee $(LOCK_OUT)/zones.txt

# charge the held phase nodes take from the comparators at three crossing
# levels, with the clock pair's skew and edges
KICK_OUT ?= runs/kick

kick:
	cd $(ROOT) && signoff sim signoff/ikaringmod.toml kick --corner tt,slow,fast --at level=0.5,0.6,0.7 \
		-j 2 --out $(KICK_OUT)

# nMOS- and pMOS-input StrongARM beside the double-tail at slow, 1 mV at the
# ends of the crossing range
STRONGARM_OUT ?= runs/strongarm

strongarm:
	cd $(ROOT) && signoff sim signoff/ikaringmod.toml strongarm --corner slow --at level=0.5,0.71 \
		-j 2 --out $(STRONGARM_OUT)
