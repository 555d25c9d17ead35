# charge_pump: tail charge of source switches

The first cut switched the 40 uA and 120 uA sources at their source terminals only. The sources are
three-device stacks of 32 to 288 fins in weak inversion (for headroom at 0.665 V), so the node between
switch and stack carries about 100 fF. After the switch opened, the stack kept draining that node into
vctrl for the rest of the cycle: about 15 fC per cycle on each side, and the UP and DN tails did not
cancel (0.5 fC net, 13 ps of static phase offset at 40 uA).

Fix: a second switch at the drain of every stack, driven by the same signal. With both ends open the
stack holds its node voltages between pulses, so it restarts at its operating point; the tail is gone
and the net charge at zero phase error comes from the UP/DN width difference. Each switch has an
always-on twin in the diode and leg branches so its drop does not change the mirror ratio (in weak
inversion a 25 mV source drop alone cut the 160 uA step to 120 uA).
