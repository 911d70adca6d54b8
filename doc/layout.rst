Layout of the core
==================

The trim DAC and the QFG ring are drawn by Magic Tcl scripts (layout/trim_dac.tcl and layout/qfg_ring.tcl) from the kit's device generators. Both scripts share layout/rows.tcl, which places rows of generated devices, taps and MIM capacitors and wires them. You build both layouts with ``make layout``, which writes build/layout/trim_dac.gds and build/layout/qfg_ring.gds with Magic's logs beside them. ``make layout-snapshots`` then writes doc/trim_dac_layout.png and doc/qfg_ring_layout.png through KLayout (layout/snapshot.py).

How the rows are wired
----------------------

Every device is a single-finger generator cell. Wide devices are drawn as equal parallel fingers, which netgen merges. A row faces its gate contacts to one side and its source and drain contacts to the other, so each terminal leaves the row on first metal towards the channel on its side. In a channel every net gets a horizontal track on second metal, and nets that do not overlap share a track. Where the rows on both sides of a channel could put two stubs at one place, the channel is split into a lower and an upper half. A drain pair of one net that faces across a split channel is tied by a straight first-metal wire instead. A net that reaches more than one channel half gets a vertical trunk on third metal, at a column that the script gives or at the median of its pins. Trunks are spread so that no two in the same channels lie closer than 1 um. Ports are labelled on their trunk, or on their track where the net has no trunk.

MIM capacitors sit in rows at the top and bottom of a block, since the trunks can't cross their third-metal plates. Each plate leaves on fourth metal (the bottom plate from the generator's via strip) and steps down to first metal through single vias, 1.5 um clear of the plate.

Trim DAC
--------

The reference (36 fingers), the base (34) and the binary units (16, 8, 4, 2 and 1) are 101 fingers of 0.5 x 11 um pfet_01v8, placed as one array of 7 columns by 15 rows around the bit 0 finger. Mirror pairs are dealt from the centre outwards to each device in proportion to its size, so every device is common-centroid, and the two outermost pairs are inner dummies. A ring of dummy fingers surrounds the array and an n-well tap stands beside every finger. Each finger is generated without a gate contact and gets a small one at one end of its poly, because the generator's contact head along the whole 11 um gate adds about 2 fF to every finger. The code logic and switches are placed below the array as one slice per bit, with the power-down inverter and the output cascode at the left.

========================================  ===============
Figure (signoff, extracted layout)        Value
========================================  ===============
Area (trim_dac.area_um2)                  14,670 um^2
Wiring capacitance (trim_dac.wiring_fF)   2,304 fF
gate_line                                 352 fF
sum                                       206 fF
ref_drain                                 142 fF
unit_gate0 to unit_gate4                  51 to 168 fF
========================================  ===============

Most of the wiring figure is the n-well under the array (1.2 pF from vdd to vss). Of the gate line's wiring, 239 fF couples it to vdd, about half of it through the poly ends of the fingers over the well.

The row of signoff/trim_dac.toml measures the current step from code 15 to 16 in percent of the mean step, with the reference diode-connected and sunk by 0.48 uA. Without mismatch it is 100.05% at tt and 100.07% at slow, so the array adds no systematic error. With mismatch it is set by the units alone, as the schematic shows.

========================================  =====================  =====================
Step from code 15 to 16                   Extracted layout       Schematic
========================================  =====================  =====================
Row: 10 samples at tt, slow and fast      74.9 to 141.0%         not run
100 samples at tt                         59.4 to 164.7%         50.2 to 157.4%
Sigma over 100 samples at tt              18.9%                  24.0%
========================================  =====================  =====================

QFG ring
--------

The drawn ring (layout/qfg_ring.tcl) follows circuit/qfg_ring.spice device for device, and the schematic carries no estimated wire loads, because LVS refuses them and the extracted netlist supplies the real ones. The stage sizes changed when the temperature drift was mended (design notes), and the script's device types changed with them:

========================  ===========================  ===============================
Device                    First drawn ring             Now
========================  ===========================  ===============================
XMPS (starve_p)           2 fingers of 4.8/2 um lvt    2 fingers of 7.2/2 um lvt
XMPI (switch_p)           2/0.35 um lvt                3/0.15 um pfet_01v8
XMNI (switch_n)           1/0.15 um                    1/0.5 um
XMNS (starve_n)           2 fingers of 2.8/2 um        2 fingers of 4.2/2 um
XCRN, XCRP (rail caps)    5.5 and 4.5 um square        9 and 7.5 um square
XGN, XGP (load_n, load_p) 2/2 um                       1.8/2 um
XCN (node)                2 x 2 um                     2 x 2 um
========================  ===========================  ===============================

A minimum nfet beside the footer (XFTC) holds vlow at vss in power-down: when the footer opened at pd, its channel charge took the floating vlow and the pfet bias line with it below ground (design notes, nodes outside the rails at pd and hold edges).

``make layout`` builds both blocks, and ``signoff run signoff/qfg_ring.toml`` gives zero DRC errors, an LVS match and its row met. The row runs the ring at 0.64 uA on a 1.0 V rail with both gate lines sunk by 66 nA (five DAC units, as qfg_bias sinks them), and gives 1.948 MHz at tt, 1.629 MHz at slow and 2.216 MHz at fast.

========================================  ===============
Figure (signoff, extracted layout)        Value
========================================  ===============
Area (qfg_ring.area_um2)                  11,139 um^2
Wiring capacitance (qfg_ring.wiring_fF)   1,089 fF
========================================  ===============

Ring node capacitance
~~~~~~~~~~~~~~~~~~~~~

Each ring node carries 22 to 26 fF of wiring. The node load is the two gate devices XGN and XGP, the MIM plate XCN, the stage's own drains, the next stage's gates and the wiring. The node load sets where the trim search lands. Magic's MIM generator draws no plate under 2 x 2 um, so XCN stays there and the gate devices were narrowed from 2 to 1.8 um instead, which raised the ring at 0.64 uA by 3.8% at tt, 3.1% at slow and 4.6% at fast. That centres the corners' mismatch spread in the DAC range (design notes).

Gate time constants on the drawn ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

bench/qfg_tau.sp now names the ten gate waveforms once, with each probe written out as in the schematic (v(xdut.x1.gn)), and fits them in its loops by those names. signoff maps a probe onto the extracted net (x1_gn) only where the probe is written out in the deck, so the loops that built ``v(xdut.$gate)`` at run time found no vector on the extracted ring. The layout needs no extra labels.

You run the bench on the extracted ring with ``signoff sim signoff/ringclock.toml qfg_tau --corner tt`` (add ``--samples 10`` at slow and fast). Each row holds ten mismatch samples. The figures below come from that bench in the CI run on commit 7a7035b (extracted ring, ten samples at every corner).

========  =================  ============  ===============  ===========  ===========
Corner    tau (us)           f (MHz)       duty (%)         ripple (mV)  offset (mV)
========  =================  ============  ===============  ===========  ===========
tt        0.90 to 1.55       1.89 to 1.96  49.4 to 51.2     2.9 to 3.5   up to 4.2
slow      0.91 to 1.54       1.45 to 1.50  49.5 to 51.4     4.6 to 10.0  up to 5.5
fast      0.87 to 1.49       2.42 to 2.49  48.4 to 50.1     3.3 to 3.7   up to 3.8
========  =================  ============  ===============  ===========  ===========

Both rows are met (tau_min_us at least 0.5, tau_max_us at most 5).

Planted fault
~~~~~~~~~~~~~

tests/faults/pair_on_wrong_line.patch puts the gates of stage 3's nfet-side pair on vgp, in the schematic and in the layout alike, so LVS still matches. On the extracted ring at fast, where vgp sits near -0.07 V and the pair barely conducts, 8 of the 10 samples give tau_max_us = 100, so qfg_tau_max fails. At slow, where vgp sits near -0.64 V, the pair conducts hard and every sample gives tau_min_us = 0. The entry for signoff/ringclock.toml is:

.. code-block:: toml

   [[fault]]
   patch = "tests/faults/pair_on_wrong_line.patch"
   build = "make extract"
   fails = "spec:qfg_tau_max"

Slow corner and mismatch on the drawn ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the first drawn ring the extracted wiring cost far more at slow than at tt (1.522 MHz against 1.715 MHz for the schematic with its wire loads in qfg_tau), mostly through the couplings of the ring nodes and the gates, and two of ten slow samples ran at 1.21 and 1.37 MHz with gate offsets near 40 mV. On the present ring the ten slow samples of qfg_tau span 1.45 to 1.50 MHz with offsets up to 5.5 mV, and the whole circuit, run on the extracted core, lands every corner inside the DAC range.
