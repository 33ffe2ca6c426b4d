# A longer filter resistor gave no less noise

## Symptom

With the tail gate's filter at 8 MOhm and about 16 pF, `phase_noise` at ff_cold in high-performance mode gave -113.98 dBc/Hz (2026-12-25, 00:40 UTC). With the resistor at 13 MOhm and nothing else changed it gave -113.98 dBc/Hz again, and the tail gate's density at 1 MHz went from 0.74 to 0.75 nV/sqrt(Hz) (00:45 UTC). Above the filter's corner the resistor's noise at the gate should fall as 1/sqrt(R), about 2 dB for this step.

## Cause

A res_high_po resistor of 7 to 12 mm carries about 1 pF of its own capacitance to the substrate, spread along its length, and the extraction keeps it on every segment. At 1 MHz, omega R C of the resistor alone is far above 1, so the gate sees a distributed RC line, and its noise comes from the segments nearest the gate, whatever the total length. The 13 MOhm layout also had a met4 spacing error beside the larger varactor taps.

## Fix

The resistor stays at 8 MOhm (7.3 mm of 0.35 um poly), and further noise at 1 MHz has to come from the gate's own capacitance or from the tail's transconductance. The varactor taps were cut from 45 to 42 um a side to clear the spacing error.
