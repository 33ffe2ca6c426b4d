# Buffer falling edge at the edge of slewing

## Symptom

In the first cut the sinks carried 0.88 mA a side in both modes. At ss_cold in high-performance mode the follower output reached 0.43 V single-ended at 2.91 GHz (code 0, vtune 0.2 V), and its lowest point was 0.18 V, below the 0.21 V V_DS,sat of the sink. The p-well to deep n-well junction of the followers was not in the netlist.

## Cause

A follower pulls its output down only through its sink. The sinks were sized as copies of the replica, not from 2 pi f C_L V_se, and C_L left out the follower's deep n-well, about 27 fF a side. The sinks' own drains are a third of C_L, so each added sink unit buys only about half of its current in falling-edge capability.

With the junction added and the sinks at 0.88 mA (low-power) and 1.04 mA (high-performance), a probe of the follower current showed it reaching zero (-26 uA) once a cycle at ss_cold, code 0, vtune 0.2 V, high-performance mode.

## Fix

The sinks are sized per mode from 2 pi f C_L V_se at ss_cold, code 0, vtune 0.2 V, with the junction in the schematic as the kit's p-well to deep n-well diode. The coupling capacitor now forms a divider with the follower input, which lowers V_se by 16 to 19% and so lowers the sink current that each mode needs. The sinks now carry 1.2 mA a side in high-performance mode and 1.0 mA in low-power mode, and the follower current stays above 69 uA over the cycle at ss_cold, code 0, vtune 0.2 V. The output common mode at ss_cold is 0.68 V, which keeps the bottom of the swing at 0.28 V or more, above the sink's V_DS,sat.
