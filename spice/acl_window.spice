.subckt acl_window rep lad nbias clk vdd vss hi lo

* REPLICA RESISTOR
* Twenty series groups of twelve ladder units in parallel, so every unit carries the ladder current at I_T.
XRrep_1_1 vdd replica_1 vss rppd w=2u l=1.65u b=0  ; same unit as the ladder, 248 ohm, 1 % mismatch each
XRrep_1_2 vdd replica_1 vss rppd w=2u l=1.65u b=0
XRrep_1_3 vdd replica_1 vss rppd w=2u l=1.65u b=0
XRrep_1_4 vdd replica_1 vss rppd w=2u l=1.65u b=0
XRrep_1_5 vdd replica_1 vss rppd w=2u l=1.65u b=0
XRrep_1_6 vdd replica_1 vss rppd w=2u l=1.65u b=0
XRrep_1_7 vdd replica_1 vss rppd w=2u l=1.65u b=0
XRrep_1_8 vdd replica_1 vss rppd w=2u l=1.65u b=0
XRrep_1_9 vdd replica_1 vss rppd w=2u l=1.65u b=0
XRrep_1_10 vdd replica_1 vss rppd w=2u l=1.65u b=0
XRrep_1_11 vdd replica_1 vss rppd w=2u l=1.65u b=0
XRrep_1_12 vdd replica_1 vss rppd w=2u l=1.65u b=0
XRrep_2_1 replica_1 replica_2 vss rppd w=2u l=1.65u b=0
XRrep_2_2 replica_1 replica_2 vss rppd w=2u l=1.65u b=0
XRrep_2_3 replica_1 replica_2 vss rppd w=2u l=1.65u b=0
XRrep_2_4 replica_1 replica_2 vss rppd w=2u l=1.65u b=0
XRrep_2_5 replica_1 replica_2 vss rppd w=2u l=1.65u b=0
XRrep_2_6 replica_1 replica_2 vss rppd w=2u l=1.65u b=0
XRrep_2_7 replica_1 replica_2 vss rppd w=2u l=1.65u b=0
XRrep_2_8 replica_1 replica_2 vss rppd w=2u l=1.65u b=0
XRrep_2_9 replica_1 replica_2 vss rppd w=2u l=1.65u b=0
XRrep_2_10 replica_1 replica_2 vss rppd w=2u l=1.65u b=0
XRrep_2_11 replica_1 replica_2 vss rppd w=2u l=1.65u b=0
XRrep_2_12 replica_1 replica_2 vss rppd w=2u l=1.65u b=0
XRrep_3_1 replica_2 replica_3 vss rppd w=2u l=1.65u b=0
XRrep_3_2 replica_2 replica_3 vss rppd w=2u l=1.65u b=0
XRrep_3_3 replica_2 replica_3 vss rppd w=2u l=1.65u b=0
XRrep_3_4 replica_2 replica_3 vss rppd w=2u l=1.65u b=0
XRrep_3_5 replica_2 replica_3 vss rppd w=2u l=1.65u b=0
XRrep_3_6 replica_2 replica_3 vss rppd w=2u l=1.65u b=0
XRrep_3_7 replica_2 replica_3 vss rppd w=2u l=1.65u b=0
XRrep_3_8 replica_2 replica_3 vss rppd w=2u l=1.65u b=0
XRrep_3_9 replica_2 replica_3 vss rppd w=2u l=1.65u b=0
XRrep_3_10 replica_2 replica_3 vss rppd w=2u l=1.65u b=0
XRrep_3_11 replica_2 replica_3 vss rppd w=2u l=1.65u b=0
XRrep_3_12 replica_2 replica_3 vss rppd w=2u l=1.65u b=0
XRrep_4_1 replica_3 replica_4 vss rppd w=2u l=1.65u b=0
XRrep_4_2 replica_3 replica_4 vss rppd w=2u l=1.65u b=0
XRrep_4_3 replica_3 replica_4 vss rppd w=2u l=1.65u b=0
XRrep_4_4 replica_3 replica_4 vss rppd w=2u l=1.65u b=0
XRrep_4_5 replica_3 replica_4 vss rppd w=2u l=1.65u b=0
XRrep_4_6 replica_3 replica_4 vss rppd w=2u l=1.65u b=0
XRrep_4_7 replica_3 replica_4 vss rppd w=2u l=1.65u b=0
XRrep_4_8 replica_3 replica_4 vss rppd w=2u l=1.65u b=0
XRrep_4_9 replica_3 replica_4 vss rppd w=2u l=1.65u b=0
XRrep_4_10 replica_3 replica_4 vss rppd w=2u l=1.65u b=0
XRrep_4_11 replica_3 replica_4 vss rppd w=2u l=1.65u b=0
XRrep_4_12 replica_3 replica_4 vss rppd w=2u l=1.65u b=0
XRrep_5_1 replica_4 replica_5 vss rppd w=2u l=1.65u b=0
XRrep_5_2 replica_4 replica_5 vss rppd w=2u l=1.65u b=0
XRrep_5_3 replica_4 replica_5 vss rppd w=2u l=1.65u b=0
XRrep_5_4 replica_4 replica_5 vss rppd w=2u l=1.65u b=0
XRrep_5_5 replica_4 replica_5 vss rppd w=2u l=1.65u b=0
XRrep_5_6 replica_4 replica_5 vss rppd w=2u l=1.65u b=0
XRrep_5_7 replica_4 replica_5 vss rppd w=2u l=1.65u b=0
XRrep_5_8 replica_4 replica_5 vss rppd w=2u l=1.65u b=0
XRrep_5_9 replica_4 replica_5 vss rppd w=2u l=1.65u b=0
XRrep_5_10 replica_4 replica_5 vss rppd w=2u l=1.65u b=0
XRrep_5_11 replica_4 replica_5 vss rppd w=2u l=1.65u b=0
XRrep_5_12 replica_4 replica_5 vss rppd w=2u l=1.65u b=0
XRrep_6_1 replica_5 replica_6 vss rppd w=2u l=1.65u b=0
XRrep_6_2 replica_5 replica_6 vss rppd w=2u l=1.65u b=0
XRrep_6_3 replica_5 replica_6 vss rppd w=2u l=1.65u b=0
XRrep_6_4 replica_5 replica_6 vss rppd w=2u l=1.65u b=0
XRrep_6_5 replica_5 replica_6 vss rppd w=2u l=1.65u b=0
XRrep_6_6 replica_5 replica_6 vss rppd w=2u l=1.65u b=0
XRrep_6_7 replica_5 replica_6 vss rppd w=2u l=1.65u b=0
XRrep_6_8 replica_5 replica_6 vss rppd w=2u l=1.65u b=0
XRrep_6_9 replica_5 replica_6 vss rppd w=2u l=1.65u b=0
XRrep_6_10 replica_5 replica_6 vss rppd w=2u l=1.65u b=0
XRrep_6_11 replica_5 replica_6 vss rppd w=2u l=1.65u b=0
XRrep_6_12 replica_5 replica_6 vss rppd w=2u l=1.65u b=0
XRrep_7_1 replica_6 replica_7 vss rppd w=2u l=1.65u b=0
XRrep_7_2 replica_6 replica_7 vss rppd w=2u l=1.65u b=0
XRrep_7_3 replica_6 replica_7 vss rppd w=2u l=1.65u b=0
XRrep_7_4 replica_6 replica_7 vss rppd w=2u l=1.65u b=0
XRrep_7_5 replica_6 replica_7 vss rppd w=2u l=1.65u b=0
XRrep_7_6 replica_6 replica_7 vss rppd w=2u l=1.65u b=0
XRrep_7_7 replica_6 replica_7 vss rppd w=2u l=1.65u b=0
XRrep_7_8 replica_6 replica_7 vss rppd w=2u l=1.65u b=0
XRrep_7_9 replica_6 replica_7 vss rppd w=2u l=1.65u b=0
XRrep_7_10 replica_6 replica_7 vss rppd w=2u l=1.65u b=0
XRrep_7_11 replica_6 replica_7 vss rppd w=2u l=1.65u b=0
XRrep_7_12 replica_6 replica_7 vss rppd w=2u l=1.65u b=0
XRrep_8_1 replica_7 replica_8 vss rppd w=2u l=1.65u b=0
XRrep_8_2 replica_7 replica_8 vss rppd w=2u l=1.65u b=0
XRrep_8_3 replica_7 replica_8 vss rppd w=2u l=1.65u b=0
XRrep_8_4 replica_7 replica_8 vss rppd w=2u l=1.65u b=0
XRrep_8_5 replica_7 replica_8 vss rppd w=2u l=1.65u b=0
XRrep_8_6 replica_7 replica_8 vss rppd w=2u l=1.65u b=0
XRrep_8_7 replica_7 replica_8 vss rppd w=2u l=1.65u b=0
XRrep_8_8 replica_7 replica_8 vss rppd w=2u l=1.65u b=0
XRrep_8_9 replica_7 replica_8 vss rppd w=2u l=1.65u b=0
XRrep_8_10 replica_7 replica_8 vss rppd w=2u l=1.65u b=0
XRrep_8_11 replica_7 replica_8 vss rppd w=2u l=1.65u b=0
XRrep_8_12 replica_7 replica_8 vss rppd w=2u l=1.65u b=0
XRrep_9_1 replica_8 replica_9 vss rppd w=2u l=1.65u b=0
XRrep_9_2 replica_8 replica_9 vss rppd w=2u l=1.65u b=0
XRrep_9_3 replica_8 replica_9 vss rppd w=2u l=1.65u b=0
XRrep_9_4 replica_8 replica_9 vss rppd w=2u l=1.65u b=0
XRrep_9_5 replica_8 replica_9 vss rppd w=2u l=1.65u b=0
XRrep_9_6 replica_8 replica_9 vss rppd w=2u l=1.65u b=0
XRrep_9_7 replica_8 replica_9 vss rppd w=2u l=1.65u b=0
XRrep_9_8 replica_8 replica_9 vss rppd w=2u l=1.65u b=0
XRrep_9_9 replica_8 replica_9 vss rppd w=2u l=1.65u b=0
XRrep_9_10 replica_8 replica_9 vss rppd w=2u l=1.65u b=0
XRrep_9_11 replica_8 replica_9 vss rppd w=2u l=1.65u b=0
XRrep_9_12 replica_8 replica_9 vss rppd w=2u l=1.65u b=0
XRrep_10_1 replica_9 replica_10 vss rppd w=2u l=1.65u b=0
XRrep_10_2 replica_9 replica_10 vss rppd w=2u l=1.65u b=0
XRrep_10_3 replica_9 replica_10 vss rppd w=2u l=1.65u b=0
XRrep_10_4 replica_9 replica_10 vss rppd w=2u l=1.65u b=0
XRrep_10_5 replica_9 replica_10 vss rppd w=2u l=1.65u b=0
XRrep_10_6 replica_9 replica_10 vss rppd w=2u l=1.65u b=0
XRrep_10_7 replica_9 replica_10 vss rppd w=2u l=1.65u b=0
XRrep_10_8 replica_9 replica_10 vss rppd w=2u l=1.65u b=0
XRrep_10_9 replica_9 replica_10 vss rppd w=2u l=1.65u b=0
XRrep_10_10 replica_9 replica_10 vss rppd w=2u l=1.65u b=0
XRrep_10_11 replica_9 replica_10 vss rppd w=2u l=1.65u b=0
XRrep_10_12 replica_9 replica_10 vss rppd w=2u l=1.65u b=0
XRrep_11_1 replica_10 replica_11 vss rppd w=2u l=1.65u b=0
XRrep_11_2 replica_10 replica_11 vss rppd w=2u l=1.65u b=0
XRrep_11_3 replica_10 replica_11 vss rppd w=2u l=1.65u b=0
XRrep_11_4 replica_10 replica_11 vss rppd w=2u l=1.65u b=0
XRrep_11_5 replica_10 replica_11 vss rppd w=2u l=1.65u b=0
XRrep_11_6 replica_10 replica_11 vss rppd w=2u l=1.65u b=0
XRrep_11_7 replica_10 replica_11 vss rppd w=2u l=1.65u b=0
XRrep_11_8 replica_10 replica_11 vss rppd w=2u l=1.65u b=0
XRrep_11_9 replica_10 replica_11 vss rppd w=2u l=1.65u b=0
XRrep_11_10 replica_10 replica_11 vss rppd w=2u l=1.65u b=0
XRrep_11_11 replica_10 replica_11 vss rppd w=2u l=1.65u b=0
XRrep_11_12 replica_10 replica_11 vss rppd w=2u l=1.65u b=0
XRrep_12_1 replica_11 replica_12 vss rppd w=2u l=1.65u b=0
XRrep_12_2 replica_11 replica_12 vss rppd w=2u l=1.65u b=0
XRrep_12_3 replica_11 replica_12 vss rppd w=2u l=1.65u b=0
XRrep_12_4 replica_11 replica_12 vss rppd w=2u l=1.65u b=0
XRrep_12_5 replica_11 replica_12 vss rppd w=2u l=1.65u b=0
XRrep_12_6 replica_11 replica_12 vss rppd w=2u l=1.65u b=0
XRrep_12_7 replica_11 replica_12 vss rppd w=2u l=1.65u b=0
XRrep_12_8 replica_11 replica_12 vss rppd w=2u l=1.65u b=0
XRrep_12_9 replica_11 replica_12 vss rppd w=2u l=1.65u b=0
XRrep_12_10 replica_11 replica_12 vss rppd w=2u l=1.65u b=0
XRrep_12_11 replica_11 replica_12 vss rppd w=2u l=1.65u b=0
XRrep_12_12 replica_11 replica_12 vss rppd w=2u l=1.65u b=0
XRrep_13_1 replica_12 replica_13 vss rppd w=2u l=1.65u b=0
XRrep_13_2 replica_12 replica_13 vss rppd w=2u l=1.65u b=0
XRrep_13_3 replica_12 replica_13 vss rppd w=2u l=1.65u b=0
XRrep_13_4 replica_12 replica_13 vss rppd w=2u l=1.65u b=0
XRrep_13_5 replica_12 replica_13 vss rppd w=2u l=1.65u b=0
XRrep_13_6 replica_12 replica_13 vss rppd w=2u l=1.65u b=0
XRrep_13_7 replica_12 replica_13 vss rppd w=2u l=1.65u b=0
XRrep_13_8 replica_12 replica_13 vss rppd w=2u l=1.65u b=0
XRrep_13_9 replica_12 replica_13 vss rppd w=2u l=1.65u b=0
XRrep_13_10 replica_12 replica_13 vss rppd w=2u l=1.65u b=0
XRrep_13_11 replica_12 replica_13 vss rppd w=2u l=1.65u b=0
XRrep_13_12 replica_12 replica_13 vss rppd w=2u l=1.65u b=0
XRrep_14_1 replica_13 replica_14 vss rppd w=2u l=1.65u b=0
XRrep_14_2 replica_13 replica_14 vss rppd w=2u l=1.65u b=0
XRrep_14_3 replica_13 replica_14 vss rppd w=2u l=1.65u b=0
XRrep_14_4 replica_13 replica_14 vss rppd w=2u l=1.65u b=0
XRrep_14_5 replica_13 replica_14 vss rppd w=2u l=1.65u b=0
XRrep_14_6 replica_13 replica_14 vss rppd w=2u l=1.65u b=0
XRrep_14_7 replica_13 replica_14 vss rppd w=2u l=1.65u b=0
XRrep_14_8 replica_13 replica_14 vss rppd w=2u l=1.65u b=0
XRrep_14_9 replica_13 replica_14 vss rppd w=2u l=1.65u b=0
XRrep_14_10 replica_13 replica_14 vss rppd w=2u l=1.65u b=0
XRrep_14_11 replica_13 replica_14 vss rppd w=2u l=1.65u b=0
XRrep_14_12 replica_13 replica_14 vss rppd w=2u l=1.65u b=0
XRrep_15_1 replica_14 replica_15 vss rppd w=2u l=1.65u b=0
XRrep_15_2 replica_14 replica_15 vss rppd w=2u l=1.65u b=0
XRrep_15_3 replica_14 replica_15 vss rppd w=2u l=1.65u b=0
XRrep_15_4 replica_14 replica_15 vss rppd w=2u l=1.65u b=0
XRrep_15_5 replica_14 replica_15 vss rppd w=2u l=1.65u b=0
XRrep_15_6 replica_14 replica_15 vss rppd w=2u l=1.65u b=0
XRrep_15_7 replica_14 replica_15 vss rppd w=2u l=1.65u b=0
XRrep_15_8 replica_14 replica_15 vss rppd w=2u l=1.65u b=0
XRrep_15_9 replica_14 replica_15 vss rppd w=2u l=1.65u b=0
XRrep_15_10 replica_14 replica_15 vss rppd w=2u l=1.65u b=0
XRrep_15_11 replica_14 replica_15 vss rppd w=2u l=1.65u b=0
XRrep_15_12 replica_14 replica_15 vss rppd w=2u l=1.65u b=0
XRrep_16_1 replica_15 replica_16 vss rppd w=2u l=1.65u b=0
XRrep_16_2 replica_15 replica_16 vss rppd w=2u l=1.65u b=0
XRrep_16_3 replica_15 replica_16 vss rppd w=2u l=1.65u b=0
XRrep_16_4 replica_15 replica_16 vss rppd w=2u l=1.65u b=0
XRrep_16_5 replica_15 replica_16 vss rppd w=2u l=1.65u b=0
XRrep_16_6 replica_15 replica_16 vss rppd w=2u l=1.65u b=0
XRrep_16_7 replica_15 replica_16 vss rppd w=2u l=1.65u b=0
XRrep_16_8 replica_15 replica_16 vss rppd w=2u l=1.65u b=0
XRrep_16_9 replica_15 replica_16 vss rppd w=2u l=1.65u b=0
XRrep_16_10 replica_15 replica_16 vss rppd w=2u l=1.65u b=0
XRrep_16_11 replica_15 replica_16 vss rppd w=2u l=1.65u b=0
XRrep_16_12 replica_15 replica_16 vss rppd w=2u l=1.65u b=0
XRrep_17_1 replica_16 replica_17 vss rppd w=2u l=1.65u b=0
XRrep_17_2 replica_16 replica_17 vss rppd w=2u l=1.65u b=0
XRrep_17_3 replica_16 replica_17 vss rppd w=2u l=1.65u b=0
XRrep_17_4 replica_16 replica_17 vss rppd w=2u l=1.65u b=0
XRrep_17_5 replica_16 replica_17 vss rppd w=2u l=1.65u b=0
XRrep_17_6 replica_16 replica_17 vss rppd w=2u l=1.65u b=0
XRrep_17_7 replica_16 replica_17 vss rppd w=2u l=1.65u b=0
XRrep_17_8 replica_16 replica_17 vss rppd w=2u l=1.65u b=0
XRrep_17_9 replica_16 replica_17 vss rppd w=2u l=1.65u b=0
XRrep_17_10 replica_16 replica_17 vss rppd w=2u l=1.65u b=0
XRrep_17_11 replica_16 replica_17 vss rppd w=2u l=1.65u b=0
XRrep_17_12 replica_16 replica_17 vss rppd w=2u l=1.65u b=0
XRrep_18_1 replica_17 replica_18 vss rppd w=2u l=1.65u b=0
XRrep_18_2 replica_17 replica_18 vss rppd w=2u l=1.65u b=0
XRrep_18_3 replica_17 replica_18 vss rppd w=2u l=1.65u b=0
XRrep_18_4 replica_17 replica_18 vss rppd w=2u l=1.65u b=0
XRrep_18_5 replica_17 replica_18 vss rppd w=2u l=1.65u b=0
XRrep_18_6 replica_17 replica_18 vss rppd w=2u l=1.65u b=0
XRrep_18_7 replica_17 replica_18 vss rppd w=2u l=1.65u b=0
XRrep_18_8 replica_17 replica_18 vss rppd w=2u l=1.65u b=0
XRrep_18_9 replica_17 replica_18 vss rppd w=2u l=1.65u b=0
XRrep_18_10 replica_17 replica_18 vss rppd w=2u l=1.65u b=0
XRrep_18_11 replica_17 replica_18 vss rppd w=2u l=1.65u b=0
XRrep_18_12 replica_17 replica_18 vss rppd w=2u l=1.65u b=0
XRrep_19_1 replica_18 replica_19 vss rppd w=2u l=1.65u b=0
XRrep_19_2 replica_18 replica_19 vss rppd w=2u l=1.65u b=0
XRrep_19_3 replica_18 replica_19 vss rppd w=2u l=1.65u b=0
XRrep_19_4 replica_18 replica_19 vss rppd w=2u l=1.65u b=0
XRrep_19_5 replica_18 replica_19 vss rppd w=2u l=1.65u b=0
XRrep_19_6 replica_18 replica_19 vss rppd w=2u l=1.65u b=0
XRrep_19_7 replica_18 replica_19 vss rppd w=2u l=1.65u b=0
XRrep_19_8 replica_18 replica_19 vss rppd w=2u l=1.65u b=0
XRrep_19_9 replica_18 replica_19 vss rppd w=2u l=1.65u b=0
XRrep_19_10 replica_18 replica_19 vss rppd w=2u l=1.65u b=0
XRrep_19_11 replica_18 replica_19 vss rppd w=2u l=1.65u b=0
XRrep_19_12 replica_18 replica_19 vss rppd w=2u l=1.65u b=0
XRrep_20_1 replica_19 rep vss rppd w=2u l=1.65u b=0
XRrep_20_2 replica_19 rep vss rppd w=2u l=1.65u b=0
XRrep_20_3 replica_19 rep vss rppd w=2u l=1.65u b=0
XRrep_20_4 replica_19 rep vss rppd w=2u l=1.65u b=0
XRrep_20_5 replica_19 rep vss rppd w=2u l=1.65u b=0
XRrep_20_6 replica_19 rep vss rppd w=2u l=1.65u b=0
XRrep_20_7 replica_19 rep vss rppd w=2u l=1.65u b=0
XRrep_20_8 replica_19 rep vss rppd w=2u l=1.65u b=0
XRrep_20_9 replica_19 rep vss rppd w=2u l=1.65u b=0
XRrep_20_10 replica_19 rep vss rppd w=2u l=1.65u b=0
XRrep_20_11 replica_19 rep vss rppd w=2u l=1.65u b=0
XRrep_20_12 replica_19 rep vss rppd w=2u l=1.65u b=0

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
XMhigh_out_p hi high_q_b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMhigh_out_n hi high_q_b vss vss sg13_lv_nmos w=0.5u l=0.13u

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
XMlow_out_p lo low_q_b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMlow_out_n lo low_q_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* WIRE LOADS
* Estimates from Metal3 (12 aF/um2, 31 aF/um an edge) and Metal2 (18 aF/um2, 35 aF/um an edge).
Cwire_rep rep vss 15f  ; 200 um of Metal3, 1 um wide, from the core
Cwire_lad lad vss 15f  ; 200 um of Metal3, 1 um wide, from the core
Cwire_low_tap ladder_17 vss 5f  ; 60 um of Metal2, 0.5 um wide, to the lower preamplifier
Cwire_high_tap lad vss 5f  ; 60 um of Metal2, 0.5 um wide, to the upper preamplifier

.ends acl_window
