# Design notes

## Mode buffer drove S1 with the wrong sense

The first cut drove S1 and S2 from two inverters in series, so the gate was shorted to vss in the cold state.
The rf scratch run showed the gate at 0 V, 0.9 mA of supply current and Te of 301 K with the cold pin high.
The buffer now has three stages and drives S1 and S2 from amb, the inverse of cold. The same run then gave
8.2 mA in the core and Te of 84 K.

## Input match

The first values (Lg 11 nH, Cp 0.73 pF) gave -9 dB of cold S11. A sweep of Lg from 6.5 to 13 nH and Cp from
0.5 to 1.3 pF at typ put the best match at Lg 8 nH and Cp 1.25 pF. The rf bench at typ then printed Te of
70.6 K, cold S11 of -25.7 dB at trim code 8 and ambient S11 of -14.4 dB (schematic).

## Stability row mu (missed at typ)

- Attempt 1: the first match with the port shunt of a 3.5 ohm rppd and 30 nH. The stability bench printed
  mu_min of 0.83 at every trim code, least near 0.8 GHz. gamma_in_max was 0.990.
- Attempt 2: the port shunt swept over 10 to 30 nH and 3 to 100 ohm in a scratch bench at code 8. The best was
  0.915 (10 nH, 50 ohm), so the shunt at the port alone cannot bring mu above 1 between 0.5 and 1.1 GHz.
  The loss must come from the gate side or the cascode, which is not tried yet.

## Sign-off tool

- A subcircuit that a listed cell uses must be defined in a listed cell or the kit. The lumped inductor is
  therefore a listed cell and not a spice include.
- A cell given as a netlist does not get the kit's standard cells, so the sequencer's netlist must include the
  kit's standard-cell SPICE itself. The netlist script writes that include.
