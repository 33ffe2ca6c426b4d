# Core current 8 to 16% short

## Symptom

The core drew 1.68 mA at tt in high-performance mode and 0.82 mA at ss_hot in low-power mode, against 2 and 1 mA.

## Cause

The NMOS sink that feeds the tail mirror's diode delivered 17.1 uA, not 20 uA. Its drain sits at `pbias` (0.67 V) while its reference diode sits at 0.87 V, and the narrow always-on device at its source dropped enough to cost another few percent.

## Fix

The source devices of both sinks were widened four times, which brings the diode current to 18.7 uA at tt, and the tail was raised from 100 to 108 units. The core then drew 1.98 mA at tt in high-performance mode.
