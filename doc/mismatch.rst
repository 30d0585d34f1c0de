Mismatch and the size of the ΔVBE pair
======================================

The kit's npn13G2 model draws a 10 % sigma of IS for every instance, whatever its size, so the
spread of ΔVBE falls only with the number of instances in Q1 and Q8. We ran bench null (a DC sweep
of the whole circuit from -40 to 150 °C with the TRIM pins open, 40 fixed-seed mismatch samples,
tt, schematic) on two versions of tsense_ptat.

.. list-table::
   :header-rows: 1

   * - Q1 : Q8 (units)
     - null, lowest to highest
     - sigma of the null
   * - 1 : 8
     - 39.0 to 67.3 °C
     - 7.22 °C
   * - 25 : 200
     - 45.3 to 56.5 °C
     - 2.11 °C

Both runs used the schematic core, before the power-down cell gained the parking switches of the
NB and CS collectors. The CI run of this revision simulates the core extracted from its layout
(same bench, same 40 seeds): every sample is live and prints its null, from 44.1 to 53.4 °C with a
mean of 49.9 °C and a sigma of 2.06 °C, within the stretch row's 2.667 °C. The extracted netlist
names and orders its devices differently, so its draws differ from the schematic runs sample by
sample.

The 1 : 8 run used a copy of the design with Q1 and Q8 cut to 1 and 8 units and the leakage-matching
array cut in proportion to 2 devices; nothing else changed. With 25 : 200 units the sigma meets the
specification's stretch row (3 sigma within ±8 °C), and the trim range of ±9.5 °C covers about
±4.5 sigma. Q1 = 25 is kept.
