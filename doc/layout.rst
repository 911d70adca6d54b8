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

The drawn ring (layout/qfg_ring.tcl) now follows circuit/qfg_ring.spice device for device, and the schematic carries no estimated wire loads, because LVS refuses them and the extracted netlist supplies the real ones. Three device types changed in the layout:

========================  ===========================  =========================
Device                    Before                       Now
========================  ===========================  =========================
XMPS (starve_p)           2 fingers of 5.6/2 um        2 fingers of 4.8/2 um
XTP (tap_p)               1/1.5 um                     1/0.7 um
XCN (node)                4.2 x 4.2 um                 2 x 2 um
========================  ===========================  =========================

The pseudo-resistor pairs, their replicas and the L = 2 bias stacks were already drawn to the present sizes. ``make layout`` builds both blocks, and ``signoff run signoff/qfg_ring.toml`` gives zero DRC errors, an LVS match of 111 devices and 9 ports, and its row met.

========================================  ===============
Figure (signoff, extracted layout)        Value
========================================  ===============
Area (qfg_ring.area_um2)                  8,563 um^2
Wiring capacitance (qfg_ring.wiring_fF)   985 fF
Ring nodes n1 to n5                       22 to 26 fF
QFG gates x1_gn to x5_gp                  24 to 33 fF
vgn, vgp                                  48, 47 fF
idac, vbp                                 126, 138 fF
========================================  ===============

Ring node capacitance
~~~~~~~~~~~~~~~~~~~~~

Each ring node of the drawn ring carries 22 to 26 fF of wiring, against the 2 fF that the schematic used to estimate. The node capacitor XCN was therefore cut from 3.8 x 3.8 um to the smallest plate of the kit, 2 x 2 um, and the gate-capacitance devices XGN and XGP keep their 2/2 um. The node load is now the two 4 um^2 gate devices, the 4 um^2 MIM plate, the stage's own drains, the next stage's gates and the wiring.

The target is the frequency of the schematic with its old wire loads (XCN 3.8 x 3.8 um, Cwo 2 fF, Cwn and Cwp 1 fF) in bench/ring_bias.sp, which runs the ring at 0.64 uA on a 1.0 V rail with both gate lines sunk by 13 nA. The bias that the bench prints agrees within 2 mV between the two netlists at every corner (idac 0.550, vgn -0.241 and vgp -0.280 V at tt).

========  =========================  ======================  ==========
Corner    Schematic, wire loads      Extracted, XCN 2 x 2    Difference
========  =========================  ======================  ==========
tt        2.033 MHz                  2.059 MHz               +1.3%
slow      1.997 MHz                  1.972 MHz               -1.2%
fast      1.668 MHz                  1.646 MHz               -1.3%
========  =========================  ======================  ==========

The extracted frequency against the node plate, with XGN and XGP at 2/2 um:

==========  ==========  ==========  ==========
XCN (um)    tt (MHz)    slow (MHz)  fast (MHz)
==========  ==========  ==========  ==========
2.0         2.059       1.972       1.646
2.05        2.050       1.962       1.639
2.1         2.020       1.940       1.623
2.5         1.959       1.866       1.591
3.8         1.673       1.551       1.396
==========  ==========  ==========  ==========

The extracted ring runs about 2.5% lower against tt at both slow and fast than the schematic did, so no single plate matches all three corners. Moving load from gate oxide to MIM moves the two corners apart: XCN 2.8 x 2.8 um with XGN and XGP at 1.5/2 um gave 2.077, 1.948 and 1.715 MHz (slow -2.4%, fast +2.8%). The smallest plate with the 2/2 um gate devices splits the difference evenly and leaves the slow corner nearest its schematic, which is the corner closest to the top of the DAC range.

Gate time constants on the drawn ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

bench/qfg_tau.sp now names the ten gate waveforms once, with each probe written out as in the schematic (v(xdut.x1.gn)), and fits them in its loops by those names. signoff maps a probe onto the extracted net (x1_gn) only where the probe is written out in the deck, so the loops that built ``v(xdut.$gate)`` at run time found no vector on the extracted ring. The layout needs no extra labels.

You run the bench on the extracted ring with ``signoff sim signoff/ringclock.toml qfg_tau --corner tt`` (add ``--samples 10`` at slow and fast). Each row holds ten mismatch samples.

========  =================  ============  ===============  ===========  ===========
Corner    tau (us)           f (MHz)       duty (%)         ripple (mV)  offset (mV)
========  =================  ============  ===============  ===========  ===========
tt        1.20 to 2.15       2.03 to 2.11  45.3 to 47.3     2.1 to 2.6   up to 15
slow      1.23 to 3.00       1.21 to 1.70  38.6 to 49.0     3.2 to 22.1  up to 45
fast      1.09 to 1.87       1.81 to 1.89  43.9 to 46.2     2.3 to 3.1   up to 11
========  =================  ============  ===============  ===========  ===========

Both rows are met (tau_min_us at least 0.5, tau_max_us at most 5). The time constants are 10 to 25% longer than on the schematic, because every gate carries about 25 fF of wiring beside its 0.1 pF.

Planted fault
~~~~~~~~~~~~~

tests/faults/pair_on_wrong_line.patch puts the gates of stage 3's nfet-side pair on vgp, in the schematic and in the layout alike, so LVS still matches (checked with DRC and LVS on the patched tree). On the extracted ring at slow every one of the ten samples gives tau_max_us = 100, so qfg_tau_max fails. The entry for signoff/ringclock.toml is:

.. code-block:: toml

   [[fault]]
   patch = "tests/faults/pair_on_wrong_line.patch"
   build = "make layout"
   fails = "spec:qfg_tau_max"

Open points
~~~~~~~~~~~

Slow corner under the QFG bias block
   With the gate lines from qfg_bias, the extracted ring loses far more at slow than ring_bias shows. In qfg_tau without mismatch it runs at 1.522 MHz at slow against 1.715 MHz for the schematic with its wire loads (-11%), while tt gives 2.064 against 2.004 MHz and fast 1.856 against 1.881 MHz. The nfet-side gates sit 22 to 30 mV below idac instead of 14 to 19 mV. A schematic with lumped loads of the same size (25 fF on every node and gate, 3 fF from the input node to each gate) keeps the slow-to-tt ratio at 0.87, against 0.74 on the extraction, so the loss is not the size of the loads alone. A larger XCRN (6.5 x 6.5 um) slows slow further (1.430 MHz).

   The same deck at slow, run on the extracted netlist with parts of its wiring removed, points at the couplings of the ring nodes and the gates:

   ==========================================  ==========
   Wiring kept                                 f (MHz)
   ==========================================  ==========
   none                                        2.469
   on the bias and gate lines only             2.385
   on the QFG gates only                       2.256
   on the ring nodes only                      1.980
   on the ring nodes and the QFG gates         1.840
   all                                         1.522
   ==========================================  ==========

   The schematic without wire loads runs at 2.369 MHz on the same deck, so the drawn devices themselves are not slower.

Mismatch spread at slow
   Two of the ten samples at slow run at 1.21 and 1.37 MHz, with every nfet-side gate about 40 mV below its line and gate-line ripple of 13 and 22 mV. The schematic with its wire loads spread over 1.63 to 1.79 MHz on the same bench, with offsets of 17 to 25 mV. A tree with the planted fault, whose device order differs, gave 1.47 to 1.78 MHz, so the outliers depend on the draw. At 1.21 MHz the slow corner would need a code above 31.

Whole circuit not rerun
   The trim search and the landing codes of the whole circuit were not rerun on the extracted ring.
