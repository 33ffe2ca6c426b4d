# Latch common mode under 0.6 V at ss_cold

## Symptom

In the first cut the buffer output common mode was 0.595 V at ss_cold in low-power mode (code 0, vtune 0.2 V), under the 0.6 V limit of the latch's clock pair, and 0.627 V in high-performance mode.

## Cause

At 1.62 V the replica's PMOS feed has too little headroom and gives about 17 uA instead of 20 uA, so the replica's source, which sets the output common mode, drops with it.

## Fix

The replica runs at two mirror units (40 uA) into a 20 kOhm resistor, which keeps the same source voltage at nominal current. The follower was cut to 24 fingers, so its density in either mode is close to the replica's. At ss_cold, code 0 and vtune 0.2 V the common mode is now 0.68 V in both modes.
