.subckt acl_window rep lad nbias clk vdd vss hi lo

* REPLICA RESISTOR
* Twelve parallel strings of twenty ladder units, so every unit and every inner link carries the ladder
* current at I_T, and a link's resistance counts against a 4.96 kohm string rather than the whole Rrep.
* The string tops and the ladder top meet at one vdd point, and rep is the strings' common junction.
XRrep_1_1 vdd string_1_1 vss rppd w=2u l=1.65u b=0  ; same unit as the ladder, 248 ohm, 1 % mismatch each
XRrep_1_2 string_1_1 string_1_2 vss rppd w=2u l=1.65u b=0
XRrep_1_3 string_1_2 string_1_3 vss rppd w=2u l=1.65u b=0
XRrep_1_4 string_1_3 string_1_4 vss rppd w=2u l=1.65u b=0
XRrep_1_5 string_1_4 string_1_5 vss rppd w=2u l=1.65u b=0
XRrep_1_6 string_1_5 string_1_6 vss rppd w=2u l=1.65u b=0
XRrep_1_7 string_1_6 string_1_7 vss rppd w=2u l=1.65u b=0
XRrep_1_8 string_1_7 string_1_8 vss rppd w=2u l=1.65u b=0
XRrep_1_9 string_1_8 string_1_9 vss rppd w=2u l=1.65u b=0
XRrep_1_10 string_1_9 string_1_10 vss rppd w=2u l=1.65u b=0
XRrep_1_11 string_1_10 string_1_11 vss rppd w=2u l=1.65u b=0
XRrep_1_12 string_1_11 string_1_12 vss rppd w=2u l=1.65u b=0
XRrep_1_13 string_1_12 string_1_13 vss rppd w=2u l=1.65u b=0
XRrep_1_14 string_1_13 string_1_14 vss rppd w=2u l=1.65u b=0
XRrep_1_15 string_1_14 string_1_15 vss rppd w=2u l=1.65u b=0
XRrep_1_16 string_1_15 string_1_16 vss rppd w=2u l=1.65u b=0
XRrep_1_17 string_1_16 string_1_17 vss rppd w=2u l=1.65u b=0
XRrep_1_18 string_1_17 string_1_18 vss rppd w=2u l=1.65u b=0
XRrep_1_19 string_1_18 string_1_19 vss rppd w=2u l=1.65u b=0
XRrep_1_20 string_1_19 rep vss rppd w=2u l=1.65u b=0
XRrep_2_1 vdd string_2_1 vss rppd w=2u l=1.65u b=0
XRrep_2_2 string_2_1 string_2_2 vss rppd w=2u l=1.65u b=0
XRrep_2_3 string_2_2 string_2_3 vss rppd w=2u l=1.65u b=0
XRrep_2_4 string_2_3 string_2_4 vss rppd w=2u l=1.65u b=0
XRrep_2_5 string_2_4 string_2_5 vss rppd w=2u l=1.65u b=0
XRrep_2_6 string_2_5 string_2_6 vss rppd w=2u l=1.65u b=0
XRrep_2_7 string_2_6 string_2_7 vss rppd w=2u l=1.65u b=0
XRrep_2_8 string_2_7 string_2_8 vss rppd w=2u l=1.65u b=0
XRrep_2_9 string_2_8 string_2_9 vss rppd w=2u l=1.65u b=0
XRrep_2_10 string_2_9 string_2_10 vss rppd w=2u l=1.65u b=0
XRrep_2_11 string_2_10 string_2_11 vss rppd w=2u l=1.65u b=0
XRrep_2_12 string_2_11 string_2_12 vss rppd w=2u l=1.65u b=0
XRrep_2_13 string_2_12 string_2_13 vss rppd w=2u l=1.65u b=0
XRrep_2_14 string_2_13 string_2_14 vss rppd w=2u l=1.65u b=0
XRrep_2_15 string_2_14 string_2_15 vss rppd w=2u l=1.65u b=0
XRrep_2_16 string_2_15 string_2_16 vss rppd w=2u l=1.65u b=0
XRrep_2_17 string_2_16 string_2_17 vss rppd w=2u l=1.65u b=0
XRrep_2_18 string_2_17 string_2_18 vss rppd w=2u l=1.65u b=0
XRrep_2_19 string_2_18 string_2_19 vss rppd w=2u l=1.65u b=0
XRrep_2_20 string_2_19 rep vss rppd w=2u l=1.65u b=0
XRrep_3_1 vdd string_3_1 vss rppd w=2u l=1.65u b=0
XRrep_3_2 string_3_1 string_3_2 vss rppd w=2u l=1.65u b=0
XRrep_3_3 string_3_2 string_3_3 vss rppd w=2u l=1.65u b=0
XRrep_3_4 string_3_3 string_3_4 vss rppd w=2u l=1.65u b=0
XRrep_3_5 string_3_4 string_3_5 vss rppd w=2u l=1.65u b=0
XRrep_3_6 string_3_5 string_3_6 vss rppd w=2u l=1.65u b=0
XRrep_3_7 string_3_6 string_3_7 vss rppd w=2u l=1.65u b=0
XRrep_3_8 string_3_7 string_3_8 vss rppd w=2u l=1.65u b=0
XRrep_3_9 string_3_8 string_3_9 vss rppd w=2u l=1.65u b=0
XRrep_3_10 string_3_9 string_3_10 vss rppd w=2u l=1.65u b=0
XRrep_3_11 string_3_10 string_3_11 vss rppd w=2u l=1.65u b=0
XRrep_3_12 string_3_11 string_3_12 vss rppd w=2u l=1.65u b=0
XRrep_3_13 string_3_12 string_3_13 vss rppd w=2u l=1.65u b=0
XRrep_3_14 string_3_13 string_3_14 vss rppd w=2u l=1.65u b=0
XRrep_3_15 string_3_14 string_3_15 vss rppd w=2u l=1.65u b=0
XRrep_3_16 string_3_15 string_3_16 vss rppd w=2u l=1.65u b=0
XRrep_3_17 string_3_16 string_3_17 vss rppd w=2u l=1.65u b=0
XRrep_3_18 string_3_17 string_3_18 vss rppd w=2u l=1.65u b=0
XRrep_3_19 string_3_18 string_3_19 vss rppd w=2u l=1.65u b=0
XRrep_3_20 string_3_19 rep vss rppd w=2u l=1.65u b=0
XRrep_4_1 vdd string_4_1 vss rppd w=2u l=1.65u b=0
XRrep_4_2 string_4_1 string_4_2 vss rppd w=2u l=1.65u b=0
XRrep_4_3 string_4_2 string_4_3 vss rppd w=2u l=1.65u b=0
XRrep_4_4 string_4_3 string_4_4 vss rppd w=2u l=1.65u b=0
XRrep_4_5 string_4_4 string_4_5 vss rppd w=2u l=1.65u b=0
XRrep_4_6 string_4_5 string_4_6 vss rppd w=2u l=1.65u b=0
XRrep_4_7 string_4_6 string_4_7 vss rppd w=2u l=1.65u b=0
XRrep_4_8 string_4_7 string_4_8 vss rppd w=2u l=1.65u b=0
XRrep_4_9 string_4_8 string_4_9 vss rppd w=2u l=1.65u b=0
XRrep_4_10 string_4_9 string_4_10 vss rppd w=2u l=1.65u b=0
XRrep_4_11 string_4_10 string_4_11 vss rppd w=2u l=1.65u b=0
XRrep_4_12 string_4_11 string_4_12 vss rppd w=2u l=1.65u b=0
XRrep_4_13 string_4_12 string_4_13 vss rppd w=2u l=1.65u b=0
XRrep_4_14 string_4_13 string_4_14 vss rppd w=2u l=1.65u b=0
XRrep_4_15 string_4_14 string_4_15 vss rppd w=2u l=1.65u b=0
XRrep_4_16 string_4_15 string_4_16 vss rppd w=2u l=1.65u b=0
XRrep_4_17 string_4_16 string_4_17 vss rppd w=2u l=1.65u b=0
XRrep_4_18 string_4_17 string_4_18 vss rppd w=2u l=1.65u b=0
XRrep_4_19 string_4_18 string_4_19 vss rppd w=2u l=1.65u b=0
XRrep_4_20 string_4_19 rep vss rppd w=2u l=1.65u b=0
XRrep_5_1 vdd string_5_1 vss rppd w=2u l=1.65u b=0
XRrep_5_2 string_5_1 string_5_2 vss rppd w=2u l=1.65u b=0
XRrep_5_3 string_5_2 string_5_3 vss rppd w=2u l=1.65u b=0
XRrep_5_4 string_5_3 string_5_4 vss rppd w=2u l=1.65u b=0
XRrep_5_5 string_5_4 string_5_5 vss rppd w=2u l=1.65u b=0
XRrep_5_6 string_5_5 string_5_6 vss rppd w=2u l=1.65u b=0
XRrep_5_7 string_5_6 string_5_7 vss rppd w=2u l=1.65u b=0
XRrep_5_8 string_5_7 string_5_8 vss rppd w=2u l=1.65u b=0
XRrep_5_9 string_5_8 string_5_9 vss rppd w=2u l=1.65u b=0
XRrep_5_10 string_5_9 string_5_10 vss rppd w=2u l=1.65u b=0
XRrep_5_11 string_5_10 string_5_11 vss rppd w=2u l=1.65u b=0
XRrep_5_12 string_5_11 string_5_12 vss rppd w=2u l=1.65u b=0
XRrep_5_13 string_5_12 string_5_13 vss rppd w=2u l=1.65u b=0
XRrep_5_14 string_5_13 string_5_14 vss rppd w=2u l=1.65u b=0
XRrep_5_15 string_5_14 string_5_15 vss rppd w=2u l=1.65u b=0
XRrep_5_16 string_5_15 string_5_16 vss rppd w=2u l=1.65u b=0
XRrep_5_17 string_5_16 string_5_17 vss rppd w=2u l=1.65u b=0
XRrep_5_18 string_5_17 string_5_18 vss rppd w=2u l=1.65u b=0
XRrep_5_19 string_5_18 string_5_19 vss rppd w=2u l=1.65u b=0
XRrep_5_20 string_5_19 rep vss rppd w=2u l=1.65u b=0
XRrep_6_1 vdd string_6_1 vss rppd w=2u l=1.65u b=0
XRrep_6_2 string_6_1 string_6_2 vss rppd w=2u l=1.65u b=0
XRrep_6_3 string_6_2 string_6_3 vss rppd w=2u l=1.65u b=0
XRrep_6_4 string_6_3 string_6_4 vss rppd w=2u l=1.65u b=0
XRrep_6_5 string_6_4 string_6_5 vss rppd w=2u l=1.65u b=0
XRrep_6_6 string_6_5 string_6_6 vss rppd w=2u l=1.65u b=0
XRrep_6_7 string_6_6 string_6_7 vss rppd w=2u l=1.65u b=0
XRrep_6_8 string_6_7 string_6_8 vss rppd w=2u l=1.65u b=0
XRrep_6_9 string_6_8 string_6_9 vss rppd w=2u l=1.65u b=0
XRrep_6_10 string_6_9 string_6_10 vss rppd w=2u l=1.65u b=0
XRrep_6_11 string_6_10 string_6_11 vss rppd w=2u l=1.65u b=0
XRrep_6_12 string_6_11 string_6_12 vss rppd w=2u l=1.65u b=0
XRrep_6_13 string_6_12 string_6_13 vss rppd w=2u l=1.65u b=0
XRrep_6_14 string_6_13 string_6_14 vss rppd w=2u l=1.65u b=0
XRrep_6_15 string_6_14 string_6_15 vss rppd w=2u l=1.65u b=0
XRrep_6_16 string_6_15 string_6_16 vss rppd w=2u l=1.65u b=0
XRrep_6_17 string_6_16 string_6_17 vss rppd w=2u l=1.65u b=0
XRrep_6_18 string_6_17 string_6_18 vss rppd w=2u l=1.65u b=0
XRrep_6_19 string_6_18 string_6_19 vss rppd w=2u l=1.65u b=0
XRrep_6_20 string_6_19 rep vss rppd w=2u l=1.65u b=0
XRrep_7_1 vdd string_7_1 vss rppd w=2u l=1.65u b=0
XRrep_7_2 string_7_1 string_7_2 vss rppd w=2u l=1.65u b=0
XRrep_7_3 string_7_2 string_7_3 vss rppd w=2u l=1.65u b=0
XRrep_7_4 string_7_3 string_7_4 vss rppd w=2u l=1.65u b=0
XRrep_7_5 string_7_4 string_7_5 vss rppd w=2u l=1.65u b=0
XRrep_7_6 string_7_5 string_7_6 vss rppd w=2u l=1.65u b=0
XRrep_7_7 string_7_6 string_7_7 vss rppd w=2u l=1.65u b=0
XRrep_7_8 string_7_7 string_7_8 vss rppd w=2u l=1.65u b=0
XRrep_7_9 string_7_8 string_7_9 vss rppd w=2u l=1.65u b=0
XRrep_7_10 string_7_9 string_7_10 vss rppd w=2u l=1.65u b=0
XRrep_7_11 string_7_10 string_7_11 vss rppd w=2u l=1.65u b=0
XRrep_7_12 string_7_11 string_7_12 vss rppd w=2u l=1.65u b=0
XRrep_7_13 string_7_12 string_7_13 vss rppd w=2u l=1.65u b=0
XRrep_7_14 string_7_13 string_7_14 vss rppd w=2u l=1.65u b=0
XRrep_7_15 string_7_14 string_7_15 vss rppd w=2u l=1.65u b=0
XRrep_7_16 string_7_15 string_7_16 vss rppd w=2u l=1.65u b=0
XRrep_7_17 string_7_16 string_7_17 vss rppd w=2u l=1.65u b=0
XRrep_7_18 string_7_17 string_7_18 vss rppd w=2u l=1.65u b=0
XRrep_7_19 string_7_18 string_7_19 vss rppd w=2u l=1.65u b=0
XRrep_7_20 string_7_19 rep vss rppd w=2u l=1.65u b=0
XRrep_8_1 vdd string_8_1 vss rppd w=2u l=1.65u b=0
XRrep_8_2 string_8_1 string_8_2 vss rppd w=2u l=1.65u b=0
XRrep_8_3 string_8_2 string_8_3 vss rppd w=2u l=1.65u b=0
XRrep_8_4 string_8_3 string_8_4 vss rppd w=2u l=1.65u b=0
XRrep_8_5 string_8_4 string_8_5 vss rppd w=2u l=1.65u b=0
XRrep_8_6 string_8_5 string_8_6 vss rppd w=2u l=1.65u b=0
XRrep_8_7 string_8_6 string_8_7 vss rppd w=2u l=1.65u b=0
XRrep_8_8 string_8_7 string_8_8 vss rppd w=2u l=1.65u b=0
XRrep_8_9 string_8_8 string_8_9 vss rppd w=2u l=1.65u b=0
XRrep_8_10 string_8_9 string_8_10 vss rppd w=2u l=1.65u b=0
XRrep_8_11 string_8_10 string_8_11 vss rppd w=2u l=1.65u b=0
XRrep_8_12 string_8_11 string_8_12 vss rppd w=2u l=1.65u b=0
XRrep_8_13 string_8_12 string_8_13 vss rppd w=2u l=1.65u b=0
XRrep_8_14 string_8_13 string_8_14 vss rppd w=2u l=1.65u b=0
XRrep_8_15 string_8_14 string_8_15 vss rppd w=2u l=1.65u b=0
XRrep_8_16 string_8_15 string_8_16 vss rppd w=2u l=1.65u b=0
XRrep_8_17 string_8_16 string_8_17 vss rppd w=2u l=1.65u b=0
XRrep_8_18 string_8_17 string_8_18 vss rppd w=2u l=1.65u b=0
XRrep_8_19 string_8_18 string_8_19 vss rppd w=2u l=1.65u b=0
XRrep_8_20 string_8_19 rep vss rppd w=2u l=1.65u b=0
XRrep_9_1 vdd string_9_1 vss rppd w=2u l=1.65u b=0
XRrep_9_2 string_9_1 string_9_2 vss rppd w=2u l=1.65u b=0
XRrep_9_3 string_9_2 string_9_3 vss rppd w=2u l=1.65u b=0
XRrep_9_4 string_9_3 string_9_4 vss rppd w=2u l=1.65u b=0
XRrep_9_5 string_9_4 string_9_5 vss rppd w=2u l=1.65u b=0
XRrep_9_6 string_9_5 string_9_6 vss rppd w=2u l=1.65u b=0
XRrep_9_7 string_9_6 string_9_7 vss rppd w=2u l=1.65u b=0
XRrep_9_8 string_9_7 string_9_8 vss rppd w=2u l=1.65u b=0
XRrep_9_9 string_9_8 string_9_9 vss rppd w=2u l=1.65u b=0
XRrep_9_10 string_9_9 string_9_10 vss rppd w=2u l=1.65u b=0
XRrep_9_11 string_9_10 string_9_11 vss rppd w=2u l=1.65u b=0
XRrep_9_12 string_9_11 string_9_12 vss rppd w=2u l=1.65u b=0
XRrep_9_13 string_9_12 string_9_13 vss rppd w=2u l=1.65u b=0
XRrep_9_14 string_9_13 string_9_14 vss rppd w=2u l=1.65u b=0
XRrep_9_15 string_9_14 string_9_15 vss rppd w=2u l=1.65u b=0
XRrep_9_16 string_9_15 string_9_16 vss rppd w=2u l=1.65u b=0
XRrep_9_17 string_9_16 string_9_17 vss rppd w=2u l=1.65u b=0
XRrep_9_18 string_9_17 string_9_18 vss rppd w=2u l=1.65u b=0
XRrep_9_19 string_9_18 string_9_19 vss rppd w=2u l=1.65u b=0
XRrep_9_20 string_9_19 rep vss rppd w=2u l=1.65u b=0
XRrep_10_1 vdd string_10_1 vss rppd w=2u l=1.65u b=0
XRrep_10_2 string_10_1 string_10_2 vss rppd w=2u l=1.65u b=0
XRrep_10_3 string_10_2 string_10_3 vss rppd w=2u l=1.65u b=0
XRrep_10_4 string_10_3 string_10_4 vss rppd w=2u l=1.65u b=0
XRrep_10_5 string_10_4 string_10_5 vss rppd w=2u l=1.65u b=0
XRrep_10_6 string_10_5 string_10_6 vss rppd w=2u l=1.65u b=0
XRrep_10_7 string_10_6 string_10_7 vss rppd w=2u l=1.65u b=0
XRrep_10_8 string_10_7 string_10_8 vss rppd w=2u l=1.65u b=0
XRrep_10_9 string_10_8 string_10_9 vss rppd w=2u l=1.65u b=0
XRrep_10_10 string_10_9 string_10_10 vss rppd w=2u l=1.65u b=0
XRrep_10_11 string_10_10 string_10_11 vss rppd w=2u l=1.65u b=0
XRrep_10_12 string_10_11 string_10_12 vss rppd w=2u l=1.65u b=0
XRrep_10_13 string_10_12 string_10_13 vss rppd w=2u l=1.65u b=0
XRrep_10_14 string_10_13 string_10_14 vss rppd w=2u l=1.65u b=0
XRrep_10_15 string_10_14 string_10_15 vss rppd w=2u l=1.65u b=0
XRrep_10_16 string_10_15 string_10_16 vss rppd w=2u l=1.65u b=0
XRrep_10_17 string_10_16 string_10_17 vss rppd w=2u l=1.65u b=0
XRrep_10_18 string_10_17 string_10_18 vss rppd w=2u l=1.65u b=0
XRrep_10_19 string_10_18 string_10_19 vss rppd w=2u l=1.65u b=0
XRrep_10_20 string_10_19 rep vss rppd w=2u l=1.65u b=0
XRrep_11_1 vdd string_11_1 vss rppd w=2u l=1.65u b=0
XRrep_11_2 string_11_1 string_11_2 vss rppd w=2u l=1.65u b=0
XRrep_11_3 string_11_2 string_11_3 vss rppd w=2u l=1.65u b=0
XRrep_11_4 string_11_3 string_11_4 vss rppd w=2u l=1.65u b=0
XRrep_11_5 string_11_4 string_11_5 vss rppd w=2u l=1.65u b=0
XRrep_11_6 string_11_5 string_11_6 vss rppd w=2u l=1.65u b=0
XRrep_11_7 string_11_6 string_11_7 vss rppd w=2u l=1.65u b=0
XRrep_11_8 string_11_7 string_11_8 vss rppd w=2u l=1.65u b=0
XRrep_11_9 string_11_8 string_11_9 vss rppd w=2u l=1.65u b=0
XRrep_11_10 string_11_9 string_11_10 vss rppd w=2u l=1.65u b=0
XRrep_11_11 string_11_10 string_11_11 vss rppd w=2u l=1.65u b=0
XRrep_11_12 string_11_11 string_11_12 vss rppd w=2u l=1.65u b=0
XRrep_11_13 string_11_12 string_11_13 vss rppd w=2u l=1.65u b=0
XRrep_11_14 string_11_13 string_11_14 vss rppd w=2u l=1.65u b=0
XRrep_11_15 string_11_14 string_11_15 vss rppd w=2u l=1.65u b=0
XRrep_11_16 string_11_15 string_11_16 vss rppd w=2u l=1.65u b=0
XRrep_11_17 string_11_16 string_11_17 vss rppd w=2u l=1.65u b=0
XRrep_11_18 string_11_17 string_11_18 vss rppd w=2u l=1.65u b=0
XRrep_11_19 string_11_18 string_11_19 vss rppd w=2u l=1.65u b=0
XRrep_11_20 string_11_19 rep vss rppd w=2u l=1.65u b=0
XRrep_12_1 vdd string_12_1 vss rppd w=2u l=1.65u b=0
XRrep_12_2 string_12_1 string_12_2 vss rppd w=2u l=1.65u b=0
XRrep_12_3 string_12_2 string_12_3 vss rppd w=2u l=1.65u b=0
XRrep_12_4 string_12_3 string_12_4 vss rppd w=2u l=1.65u b=0
XRrep_12_5 string_12_4 string_12_5 vss rppd w=2u l=1.65u b=0
XRrep_12_6 string_12_5 string_12_6 vss rppd w=2u l=1.65u b=0
XRrep_12_7 string_12_6 string_12_7 vss rppd w=2u l=1.65u b=0
XRrep_12_8 string_12_7 string_12_8 vss rppd w=2u l=1.65u b=0
XRrep_12_9 string_12_8 string_12_9 vss rppd w=2u l=1.65u b=0
XRrep_12_10 string_12_9 string_12_10 vss rppd w=2u l=1.65u b=0
XRrep_12_11 string_12_10 string_12_11 vss rppd w=2u l=1.65u b=0
XRrep_12_12 string_12_11 string_12_12 vss rppd w=2u l=1.65u b=0
XRrep_12_13 string_12_12 string_12_13 vss rppd w=2u l=1.65u b=0
XRrep_12_14 string_12_13 string_12_14 vss rppd w=2u l=1.65u b=0
XRrep_12_15 string_12_14 string_12_15 vss rppd w=2u l=1.65u b=0
XRrep_12_16 string_12_15 string_12_16 vss rppd w=2u l=1.65u b=0
XRrep_12_17 string_12_16 string_12_17 vss rppd w=2u l=1.65u b=0
XRrep_12_18 string_12_17 string_12_18 vss rppd w=2u l=1.65u b=0
XRrep_12_19 string_12_18 string_12_19 vss rppd w=2u l=1.65u b=0
XRrep_12_20 string_12_19 rep vss rppd w=2u l=1.65u b=0

* LADDER
XRladder_1 vdd ladder_1 vss rppd w=2u l=1.65u b=0  ; taps at 17 (lower edge) and 23 units (upper edge)
XRladder_2 ladder_1 ladder_2 vss rppd w=2u l=1.65u b=0
XRladder_3 ladder_2 ladder_3 vss rppd w=2u l=1.65u b=0
XRladder_4 ladder_3 ladder_4 vss rppd w=2u l=1.65u b=0
XRladder_5 ladder_4 ladder_5 vss rppd w=2u l=1.65u b=0
XRladder_6 ladder_5 ladder_6 vss rppd w=2u l=1.65u b=0
XRladder_7 ladder_6 ladder_7 vss rppd w=2u l=1.65u b=0
XRladder_8 ladder_7 ladder_8 vss rppd w=2u l=1.65u b=0
XRladder_9 ladder_8 ladder_9 vss rppd w=2u l=1.65u b=0
XRladder_10 ladder_9 ladder_10 vss rppd w=2u l=1.65u b=0
XRladder_11 ladder_10 ladder_11 vss rppd w=2u l=1.65u b=0
XRladder_12 ladder_11 ladder_12 vss rppd w=2u l=1.65u b=0
XRladder_13 ladder_12 ladder_13 vss rppd w=2u l=1.65u b=0
XRladder_14 ladder_13 ladder_14 vss rppd w=2u l=1.65u b=0
XRladder_15 ladder_14 ladder_15 vss rppd w=2u l=1.65u b=0
XRladder_16 ladder_15 ladder_16 vss rppd w=2u l=1.65u b=0
XRladder_17 ladder_16 ladder_17 vss rppd w=2u l=1.65u b=0
XRladder_18 ladder_17 ladder_18 vss rppd w=2u l=1.65u b=0
XRladder_19 ladder_18 ladder_19 vss rppd w=2u l=1.65u b=0
XRladder_20 ladder_19 ladder_20 vss rppd w=2u l=1.65u b=0
XRladder_21 ladder_20 ladder_21 vss rppd w=2u l=1.65u b=0
XRladder_22 ladder_21 ladder_22 vss rppd w=2u l=1.65u b=0
XRlad ladder_22 lad vss rppd w=2u l=1.65u b=0

* UPPER EDGE PREAMPLIFIER
* The preamplifiers keep the StrongARM kickback off the taps and rep. Without them the taps, at 4 to 6 kohm,
* moved by over 0.3 V at each clock edge and the decisions followed the kick rather than the input.
XMhigh_amp_plus high_amp_inner_minus lad high_amp_tail vss sg13_lv_nmos w=32u l=1u ng=8  ; 1 mV pair offset at 1 sigma
XMhigh_amp_minus high_amp_inner_plus rep high_amp_tail vss sg13_lv_nmos w=32u l=1u ng=8
XMhigh_amp_cascode_plus high_amp_plus vdd high_amp_inner_plus vss sg13_lv_nmos w=8u l=0.3u ng=2  ; keeps the output swing off the inputs
XMhigh_amp_cascode_minus high_amp_minus vdd high_amp_inner_minus vss sg13_lv_nmos w=8u l=0.3u ng=2
XRhigh_amp_load_plus vdd high_amp_plus vss rhigh w=2u l=30u b=0  ; 20 kohm, gain of about 6 at 0.24 V drop
XRhigh_amp_load_minus vdd high_amp_minus vss rhigh w=2u l=30u b=0
XChigh_amp_plus high_amp_plus vdd cap_cmim w=14u l=14u  ; holds the StrongARM gates while it decides
XChigh_amp_minus high_amp_minus vdd cap_cmim w=14u l=14u
XMhigh_amp_tail high_amp_tail nbias vss vss sg13_lv_nmos w=36u l=2u ng=36  ; 0.48 of the bench diode, 24 uA

* LOWER EDGE PREAMPLIFIER
XMlow_amp_plus low_amp_inner_minus rep low_amp_tail vss sg13_lv_nmos w=32u l=1u ng=8
XMlow_amp_minus low_amp_inner_plus ladder_17 low_amp_tail vss sg13_lv_nmos w=32u l=1u ng=8
XMlow_amp_cascode_plus low_amp_plus vdd low_amp_inner_plus vss sg13_lv_nmos w=8u l=0.3u ng=2
XMlow_amp_cascode_minus low_amp_minus vdd low_amp_inner_minus vss sg13_lv_nmos w=8u l=0.3u ng=2
XRlow_amp_load_plus vdd low_amp_plus vss rhigh w=2u l=30u b=0
XRlow_amp_load_minus vdd low_amp_minus vss rhigh w=2u l=30u b=0
XClow_amp_plus low_amp_plus vdd cap_cmim w=14u l=14u
XClow_amp_minus low_amp_minus vdd cap_cmim w=14u l=14u
XMlow_amp_tail low_amp_tail nbias vss vss sg13_lv_nmos w=36u l=2u ng=36

* UPPER EDGE COMPARATOR
* hi is asserted when rep falls below the 23-unit tap, that is when the replica current exceeds 1.15 I_T.
XMhigh_tail high_tail clk vss vss sg13_lv_nmos w=2u l=0.13u
XMhigh_in_plus high_drain_plus high_amp_plus high_tail vss sg13_lv_nmos w=8u l=0.5u ng=2  ; 2.8 mV pair offset, 0.5 mV at the input
XMhigh_in_minus high_drain_minus high_amp_minus high_tail vss sg13_lv_nmos w=8u l=0.5u ng=2
XMhigh_latch_n_plus high_set_b high_reset_b high_drain_plus vss sg13_lv_nmos w=4u l=0.5u  ; latch offset rivals the pair below 2 um2
XMhigh_latch_n_minus high_reset_b high_set_b high_drain_minus vss sg13_lv_nmos w=4u l=0.5u
XMhigh_latch_p_plus high_set_b high_reset_b vdd vdd sg13_lv_pmos w=4u l=0.5u
XMhigh_latch_p_minus high_reset_b high_set_b vdd vdd sg13_lv_pmos w=4u l=0.5u
XMhigh_pre_set high_set_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMhigh_pre_reset high_reset_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMhigh_pre_plus high_drain_plus clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMhigh_pre_minus high_drain_minus clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* UPPER EDGE LATCH AND DRIVER
* set_b and reset_b each drive one inverter, so their loads match whatever the latch holds. Driving the
* latch gates directly made the comparator favour its previous decision by about 4 mV.
XMhigh_set_n high_set high_set_b vss vss sg13_lv_nmos w=0.6u l=0.13u  ; low threshold, so a slow decision does not set both
XMhigh_set_p high_set high_set_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMhigh_reset_n high_reset high_reset_b vss vss sg13_lv_nmos w=0.6u l=0.13u
XMhigh_reset_p high_reset high_reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMhigh_q_p1 high_q_top high_reset vdd vdd sg13_lv_pmos w=1u l=0.13u
XMhigh_q_p2 high_q high_q_b high_q_top vdd sg13_lv_pmos w=1u l=0.13u
XMhigh_q_n1 high_q high_reset vss vss sg13_lv_nmos w=0.5u l=0.13u
XMhigh_q_n2 high_q high_q_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMhigh_qb_p1 high_qb_top high_set vdd vdd sg13_lv_pmos w=1u l=0.13u
XMhigh_qb_p2 high_q_b high_q high_qb_top vdd sg13_lv_pmos w=1u l=0.13u
XMhigh_qb_n1 high_q_b high_set vss vss sg13_lv_nmos w=0.5u l=0.13u
XMhigh_qb_n2 high_q_b high_q vss vss sg13_lv_nmos w=0.5u l=0.13u
* hi is held low while the bias is missing
XMhigh_out_p hi_top high_q_b vdd vdd sg13_lv_pmos w=2u l=0.13u  ; series pair at twice the inverter's width
XMhigh_gate_p hi absent hi_top vdd sg13_lv_pmos w=2u l=0.13u
XMhigh_out_n hi high_q_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMhigh_gate_n hi absent vss vss sg13_lv_nmos w=0.5u l=0.13u

* LOWER EDGE COMPARATOR
* lo is asserted when rep rises above the 17-unit tap, that is when the replica current is below 0.85 I_T.
XMlow_tail low_tail clk vss vss sg13_lv_nmos w=2u l=0.13u
XMlow_in_plus low_drain_plus low_amp_plus low_tail vss sg13_lv_nmos w=8u l=0.5u ng=2
XMlow_in_minus low_drain_minus low_amp_minus low_tail vss sg13_lv_nmos w=8u l=0.5u ng=2
XMlow_latch_n_plus low_set_b low_reset_b low_drain_plus vss sg13_lv_nmos w=4u l=0.5u
XMlow_latch_n_minus low_reset_b low_set_b low_drain_minus vss sg13_lv_nmos w=4u l=0.5u
XMlow_latch_p_plus low_set_b low_reset_b vdd vdd sg13_lv_pmos w=4u l=0.5u
XMlow_latch_p_minus low_reset_b low_set_b vdd vdd sg13_lv_pmos w=4u l=0.5u
XMlow_pre_set low_set_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMlow_pre_reset low_reset_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMlow_pre_plus low_drain_plus clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMlow_pre_minus low_drain_minus clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* LOWER EDGE LATCH AND DRIVER
XMlow_set_n low_set low_set_b vss vss sg13_lv_nmos w=0.6u l=0.13u
XMlow_set_p low_set low_set_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMlow_reset_n low_reset low_reset_b vss vss sg13_lv_nmos w=0.6u l=0.13u
XMlow_reset_p low_reset low_reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMlow_q_p1 low_q_top low_reset vdd vdd sg13_lv_pmos w=1u l=0.13u
XMlow_q_p2 low_q low_q_b low_q_top vdd sg13_lv_pmos w=1u l=0.13u
XMlow_q_n1 low_q low_reset vss vss sg13_lv_nmos w=0.5u l=0.13u
XMlow_q_n2 low_q low_q_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMlow_qb_p1 low_qb_top low_set vdd vdd sg13_lv_pmos w=1u l=0.13u
XMlow_qb_p2 low_q_b low_q low_qb_top vdd sg13_lv_pmos w=1u l=0.13u
XMlow_qb_n1 low_q_b low_set vss vss sg13_lv_nmos w=0.5u l=0.13u
XMlow_qb_n2 low_q_b low_q vss vss sg13_lv_nmos w=0.5u l=0.13u
* lo is held high while the bias is missing
XMlow_out_p lo low_q_b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMlow_gate_p lo present vdd vdd sg13_lv_pmos w=1u l=0.13u
XMlow_out_n lo low_q_b low_bottom vss sg13_lv_nmos w=1u l=0.13u  ; series pair at twice the inverter's width
XMlow_gate_n low_bottom present vss vss sg13_lv_nmos w=1u l=0.13u

* BIAS PRESENCE
* With no bench current every input of both comparators sits at vdd, and their decisions follow the latches'
* history. absent rises when nbias carries no current, so the window reads "below the low edge" in both
* states and the sequencer latches fault0 alone.
XMbias_sense absent nbias vss vss sg13_lv_nmos w=8u l=2u ng=8  ; 4 units, 5.3 uA at nominal bias
XMbias_pullup absent vss vdd vdd sg13_lv_pmos w=0.5u l=10u  ; 1.0 to 2.5 uA over the corners
XMpresent_n present absent vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpresent_p present absent vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends acl_window
