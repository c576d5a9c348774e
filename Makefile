# Agrelle: blocks of the 28 GHz PA on IHP SG13G2. `make help` lists the targets.
# Every target takes BLOCK=<block>[,<block>] (default: every block whose description, blocks/<block>/block.json,
# lists the step). The shell exports PDK=sky130A on this machine: the kit for everything here is set on its own line.
export PDK=ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3
export KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

PY      := .venv/bin/python
B       := build
MP      ?= 4
BLOCK   ?=
BARG    := $(if $(BLOCK),--block $(BLOCK),)

.PHONY: help setup analysis views netlist sim layout drc lvs ring pex post figures datasheet publish backannotate faults unmet test all clean

help:            ## list the targets
	@grep -E '^[a-z]+:.*##' Makefile | sed 's/:.*##/\t/'

setup:           ## Python venv (.venv) and the klayout-pex venv (.venv-kpex), both from PyPI; the npn13G2 model copy (qco = 0)
	bash scripts/setup.sh
	$(PY) -m agrelle.models

analysis:        ## hand analysis of each top block -> build/<block>/design.json for it and its children
	$(PY) -m agrelle.flow analysis $(BARG)

views:           ## write every xschem view, composite schematics too (a developer step; CI compares them)
	$(PY) -m agrelle.flow views

netlist:         ## leaf schematics from the designs, headless xschem netlists -> build/<block>/netlist/
	$(PY) -m agrelle.flow netlist $(BARG)

sim:             ## pre-layout benches of each block's rows at typ, slow, fast -> build/<block>/figures_pre.json
	$(PY) -m agrelle.flow sim $(BARG)

layout:          ## each block drawn by its generator under klayout -zz -> build/<block>/layout/<block>.gds
	$(PY) -m agrelle.layout $(BARG)

drc:             ## kit run_drc.py, every default rule (no density/fill: not a finished tile); fails on any item
	$(PY) -m agrelle.signoff.cli drc $(BARG) --mp $(MP)

lvs: netlist     ## kit run_lvs.py --run_mode=deep against the xschem LVS netlist; fails unless matched
	$(PY) -m agrelle.signoff.cli lvs $(BARG)

ring:            ## our substrate-ring rule around every npn13G2
	$(PY) -m agrelle.signoff.cli ring $(BARG)

pex:             ## klayout-pex 2.5D CC capacitance + LVS devices + lumped spiral/route R, L -> build/<block>/post/
	$(PY) -m agrelle.post build $(BARG)

post:            ## post-layout benches at the post view's corners -> build/<block>/figures_post.json
	$(PY) -m agrelle.flow post $(BARG)

figures:         ## merge every block's figure records -> build/figures.json
	$(PY) -m agrelle.flow figures

datasheet: figures ## docs/datasheet.md from build/figures.json; fails if the committed docs are stale
	$(PY) -m agrelle.datasheet compare $(B)/figures.json docs/figures.json
	$(PY) -m agrelle.datasheet write $(B)/figures.json $(B)/datasheet.md
	cmp $(B)/datasheet.md docs/datasheet.md

publish: figures ## copy build/figures.json to docs/, regenerate docs/datasheet.md and the sweep plots (a developer step)
	cp $(B)/figures.json docs/figures.json
	$(PY) -m agrelle.datasheet write docs/figures.json docs/datasheet.md
	$(PY) -m agrelle.plots docs

backannotate:    ## write the layout's parasitics to blocks/<block>/parasitics.json for the next analysis (a developer step)
	$(PY) -m agrelle.post snapshot $(BARG)

faults:          ## the fixed list of planted faults (blocks/*/faults/*.patch, listed in the descriptions), each on a copy
	$(PY) -m agrelle.faults $(BARG)

unmet:           ## specification check and the unmet list (exit 1 if a once-met binding row is missed)
	$(PY) -m agrelle.check --figures $(B)/figures.json

test:            ## pytest
	$(PY) -m pytest -q tests

all: analysis sim layout drc lvs ring pex post datasheet faults unmet ## the main job, in order

clean:
	rm -rf $(B)
