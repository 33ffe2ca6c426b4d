# Trim that keeps a code whose range stops below the channel

## Symptom

At slow devices, 1.98 V and -20 C in low-power mode, the trim could keep the lower of two codes for a channel that lies above that code's varactor range. With the band sweep added to the logic bench and the oscillator tables taken from the transistors at `vtune` = 0.8 V, `python3 -m okalo.logic` on the logic of commit 45922a8 (2026-12-25, 14:18 UTC) gave 2 failures in 1580 trims. Both were at ss_1v98_cold_high in low-power mode, target 624, where code 4 was kept for a channel at 2498.0 MHz, 39 kHz above the top of its range. One failure had every count one high, and the other had the odd codes' counts one high and the even codes' one low.

## Cause

The logic kept whichever of the two last codes had the count nearer the target. The varactors' n-well sits on `vdd`, so the middle of their C-V moves with supply and temperature, and 0.8 V is far from the middle of the range at the corners. At 1.98 V and -20 C the varactor reaches 31 to 59 MHz above its 0.8 V frequency and 80 to 146 MHz below it, while half a code step is 28 to 47 MHz. A channel just under the midpoint of two codes' counts was given the lower code, whose top can lie under that midpoint. At 1.62 V and 85 C the asymmetry is the other way round, so simply keeping the upper code fails there. The earlier bench did not show the fault, because its tables took the 0.8 V frequency as the mean of the two ends and checked only the 40 channels at one count phase.

## Fix

The logic then kept the lower code only when the target lay in the lowest 11/32 of the step between the two counts. In the five corners' tables of that time, both codes held a channel from 0.14 to 0.53 of the step above the count of the lower code, and the same bench on the mended logic (14:17 UTC) gave no failure, with 9.04 MHz of least margin. Tables at fast devices and 85 C later showed that no fixed share holds there, and the rule that replaced it is in the design failure note trim-fixed-share.
