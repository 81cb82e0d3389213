vco_core layout
===============

vco_core is drawn by one Magic script, ``layout/vco_core.tcl``, from the kit's device
generators. ``make layout`` runs it and writes the cells and a GDS to ``build/layout``; only the
script is kept in the repository. The script checks the top cell in Magic's full rules and stops
with an error if anything is found.

.. figure:: vco_core_layout.png

   vco_core as drawn by ``make layout`` and rendered by ``layout/plot.py`` from
   build/layout/vco_core.gds. Stage 1 is at the top, stage 2 on the right.

Floorplan
---------

The four stages sit around a 44 µm square, in a pinwheel. One cell (``vco_stage``) holds the
pair, the loads, the tail and the output run of stage 1, and it is placed four times, each turned
90 degrees from the one before. Every stage-to-stage run is therefore the same shape. The outputs
leave the east end of a stage on metal3 and cross the next stage's four input tracks (metal2), and
a via2 at two of the crossings picks the connection. The wrap from stage 4 to stage 1 takes the
crossed pair of vias on the same wires, so its wires have the same length as the others.

- The replica and the power-down kick are in the centre of the square.
- Tails, their resistors and the buffer dummies lie outside the deep n-well, one group on each
  side. Stage 4 has no dummies. Its OUTP and OUTN leave on metal3 runs of the same length as the
  dummy runs of stages 1 to 3.
- VBP, VDD, VBN and VSS are square metal4 rings, in that order outwards, all outside the deep
  n-well so that none runs over a signal. VDD sits between VBP and VBN to keep them apart.

The cell measures 74.3 × 74.4 µm.

Devices
-------

The input pair is made of two-finger units of the kit's nfet_01v8_lvt (W = 3 µm a finger),
abutted on their source strips so that each row is one diffusion. The pair reads dummy, A, B, B,
A, dummy, where A is xin1 and B is xin2. The dummies have gate, drain and source on the common
source and are dropped by LVS. The four loads of a stage form one row of pfet_01v8_lvt units in
common-centroid order: dummy, dp, sp, sn, dn, dn, sn, sp, dp, dummy. The diode loads have their
gate pads bridged to their drain strip. The replica uses the same units (dummy, A, A, dummy for
its input device, and dummy, d, s, s, d, dummy for its load).

Each tail is the generator's nfet_01v8 (4 fingers of 8 µm, L = 1 µm) with its guard ring, beside
a res_high_po_1p41 of length 3 µm. The script takes both lengths from one variable each and
places the tail's wiring from them. No size differs from the schematic.

Wells
-----

One deep n-well covers the square and is tied to VDD through the n-well that fills it and the
n-tap ring around every load row. Each pair, and the replica's input device, sits in its own
p-well island with a p-tap ring that is wired to the common source of that stage. The closest two
islands are 12.2 µm apart, far more than the 0.84 µm n-well strip that keeps them separate.

Magic extracts the p-well to deep n-well junction and the deep n-well to substrate junction as
capacitors only. There is no diode and no leakage in the extracted netlist, so a forward-biased
or leaking well does not show in simulation. The p-well of one stage extracts as about 6.6 fF to
VDD, against the 18 fF that the schematic's estimate carried.

Ports
-----

All ports are labelled on metal that is painted in the top cell.

======= ======= =========================================================
Port    Layer   Place
======= ======= =========================================================
VDD     metal4  ring, 24.9 µm from the centre
VSS     metal4  ring, 35.8 µm from the centre
VBN     metal4  ring, 26.2 µm from the centre
VBP     metal4  ring, 24.0 µm from the centre
REP     metal2  replica output bar, in the centre
EN      metal1  gate of the kick, in the centre
OUTP    metal3  west edge, end of stage 4's output run
OUTN    metal3  west edge, end of stage 4's output run
======= ======= =========================================================

Results
-------

The configuration ``signoff/vco_core.toml`` judges the core alone. Its bench, ``benches/core.sp``,
biases every tail at 104 µA through a diode-connected copy of vco_tail and closes the replica
loop with an ideal amplifier, so the figure depends on the drawn core only. The row holds the
differential swing of stage 4 against 2 (VDD - VBP) to at least 60 %. The frequency is printed
beside it and is not a row.

======== ============ =================
Corner   Swing        Frequency
======== ============ =================
tt       79.9 %       783.7 MHz
ss_cold  86.3 %       628.3 MHz
ff_hot   72.8 %       941.4 MHz
======== ============ =================

These figures are from the CI run on a clean clone on 2026-12-25 (``signoff run
signoff/vco_core.toml``, with the 32/1 µm tail). The same run found no DRC error in Magic's full
rules or the kit's KLayout deck, matched the layout to the schematic in LVS, caught the planted
fault (the replica's p-well tap wired to VSS) in LVS, and gave 5523.5 µm² for the cell.

The extraction adds 21.4 to 22.0 fF of wiring to each ring node and 26.1 fF to s1n, which also
carries the kick's drain. Of this, 3.8 fF lies between the two outputs of a stage and counts
twice. The rest goes to VDD (about 8.5 fF, the deep n-well under every wire), to the common
sources, to VBP and to VSS. Without these capacitors the extracted core ran at its schematic's
frequency in a scratch run, so the devices themselves extract as drawn. The frequency plan
assumed about 5 fF of wire a node. The first attempts to cut the wiring, and the V-to-I changes
that carry the tuning range up instead, are in ``doc/failures.rst``.
