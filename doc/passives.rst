=======================================
mso3 passive arrays: mso3_cap, mso3_res
=======================================

1. Capacitor array
==================

mso3_cap holds the three stage capacitors C1 to C3 in one array of sky130_fd_pr__cap_mim_m3_1 units. The bottom plates share one metal3 plate on vss, and each top plate is tied by via4 to a metal5 track of its stage that runs over its row. The tracks of each row end on three metal4 collectors beside the array, which carry the ports. A ring of dummy units on vss surrounds the active units, and a substrate tap ring on vss surrounds the cell.

The active units are assigned point-symmetric about the array centre, in diagonal stripes, so every stage's centroid lies on the centre. The order of the three tracks over a row rotates from row to row, so every pair of stages runs side by side about equally often. The default arrangement, drawn by ``python -m draftsizer layout`` from designs/mso3.toml, is given below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - unit
     - 12 x 12 um
   * - units a stage
     - 24
   * - active grid
     - 8 x 9 units
   * - with dummy ring
     - 10 x 11 units
   * - ports
     - z1, z2, z3 (top plates), vss

2. Resistor array
=================

mso3_res holds R2, R1a and R1b of all three stages in one row of sky130_fd_pr__res_xhigh_po_1p41 segments of 3.35 um (designs/mso3.toml), with two dummy segments on vss at each end. The design file gives R2 and the sum of R1a and R1b, and the size step splits that sum for the control device's range (mso3 datasheet, section 2), so the counts reach the schematic and the layout through design.json. Each resistor is a series string whose joints alternate between the upper and the lower heads, and its two ends lie on the upper heads. Joints and ports run on metal2 tracks above and below the row, and the port tracks reach past the substrate tap ring on the left side.

The left half of the row spreads the three kinds of resistor evenly, with the three stages side by side in each slot, and the right half mirrors it. Every string's centroid therefore lies on the array centre. The ports are given below.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - w1, w2, w3
     - stage output, the R2 end
   * - v1, v2, v3
     - buffer input, the R2 and R1a junction
   * - m1, m2, m3
     - R1a and R1b junction, the control nfet's drain
   * - vcm
     - common R1b end
   * - vss
     - substrate tap ring and dummies

3. Typical values
=================

The typical values below are printed by ``python -m draftsizer netlist`` from the kit's model equations and are compared with ngspice on the committed schematics at 25 C in tests/test_nominal.py.

.. list-table::
   :header-rows: 1

   * - Figure
     - Tool
     - ngspice
   * - C a stage
     - 7.086 pF
     - 7.0859 pF
   * - R2 (8 units)
     - 39.98 kOhm
     - 39.975 kOhm
   * - R1a, R1b (6 units each)
     - 29.98 kOhm
     - not simulated

4. Extraction
=============

The wiring capacitance of mso3_cap from ``signoff run signoff/mso3.toml`` (Magic, capacitance only) is given below. The coupling between top plates comes from the metal5 tracks that cross the units of the other stages.

.. list-table::
   :header-rows: 1

   * - Nets
     - Capacitance
   * - z1, z2, z3 to vss
     - 402, 394, 402 fF
   * - z1 to z2, z1 to z3, z2 to z3
     - 220, 227, 221 fF

The coupling between each pair of stages is about 3 % of C. ``python -m draftsizer size`` counts it as 0.66 pF at each z (designs/mso3_wiring.toml), three times the 220 fF of a pair, as it loads a balanced ring.

5. Other sizes
==============

The generators take the unit size, the segment width and length and the unit counts from the design file. A segment at the kit's minimum length of 0.5 um builds (tests/test_inputs.py, case res_length_at_kit). Five metal5 tracks take 14.4 um over a unit, so the generator refuses five stages on the default 12 um unit (tests/test_inputs.py, case cap_tracks_do_not_fit).
