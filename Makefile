CONFIG  := signoff/ring_vco.toml
CORNER  ?= tt
BENCH   ?= whole
PYTHON  ?= python3
OUT     ?= build/work

.PHONY: setup main test bench signoff split curves layout clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# whole circuit at typical: frequency, swing and power
main: setup layout
	signoff sim $(CONFIG) whole --corner tt --out build/main -j 1

test: setup
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out $(OUT) -j 1

signoff: layout
	signoff run $(CONFIG)

# pair junctions against none, at tt and ss_cold
split: layout
	signoff sim $(CONFIG) split --corner tt --out build/split_tt -j 1
	signoff sim $(CONFIG) split --corner ss_cold --out build/split_ss_cold -j 1

# datasheet tuning curve at the five corners, doc/tuning.png
curves: layout
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
		signoff sim $(CONFIG) curve --corner $$corner --out build/curves/$$corner -j 1 || exit 1; \
	done
	$(PYTHON) -m benches.plot_curves build/curves doc/tuning.png

# vco_core from the kit's device generators into build/layout; Magic returns 0 when its
# script stops on a Tcl error, so the GDS written last is the proof of a whole run
layout:
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_core.tcl </dev/null
	test -s build/layout/vco_core.gds

clean:
	rm -rf build
