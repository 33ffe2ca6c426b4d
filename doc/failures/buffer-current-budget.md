# Buffer current over the plan's budget

## Symptom

With the sinks sized from the falling-edge rule, the supply current at tt is 4.81 mA in high-performance mode and 3.57 mA in low-power mode, against the plan's 3.6 mA and 2.4 mA. The buffer draws 2.4 mA and 2.0 mA, against 1.1 mA and 0.7 mA.

## Cause

The budget assumed a half-size buffer with C_L near 63 fF and did not count the followers' deep n-well. Counted in full at ss_cold, C_L is about 126 fF a side, and a third of it is the sinks' own drains, which grow with the current. At code 0 and vtune 0.2 V the rule then asks for 0.83 mA a side in high-performance mode and 0.69 mA in low-power mode before any margin. The switched sink units keep their drains on the output in low-power mode, and the low-power swing is only a fifth lower, so the low-power current cannot fall much below the high-performance current.

## Fix

Not fixed. The coupling capacitor already divides the swing by about 0.8 relative to the first cut, and the low-power swing row (250 mV at ss_hot, code 7, vtune 1.4 V) is at 287 mV, so only about 10% more attenuation is available. Ways to close the gap are a smaller follower p-well once the layout is drawn, a sink unit with less drain capacitance per microamp (a separate sink bias at higher current density), or a divider that deepens in high-performance mode only. Each changes blocks or rows outside the buffer and needs the plan's owner to agree.
