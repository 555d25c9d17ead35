# pulse_gen: pulse width

An 8 ps pulse at the 50% level did not reach the rail. With the injection gate and 1 fF of wire the
output inverter's own 10-90% edge is about 4.5 ps at tt even from an ideal input, and a NAND-plus-taper
generator set for 8 ps gave a runt of 0.55 to 0.65 V at tt and none at ff: below about 9 ps of delay
difference the NAND output does not swing fully and every later stage shrinks the pulse further.
The width is therefore set where the pulse is whole at every corner: one 40 nm delay stage against
the squared reference edge, then NAND, a 2-4 fin taper and a 10/12 fin output. Measured with
benches/pulse.sp: 11.4 ps at tt, 18.0 ps at ss, 6.4 ps at ff, peak 96% of vdd or more. The injection
strength should be set with the injection NMOS for this width, not by a narrower pulse.

## Wire load

With every wire load doubled the width grew by a third at ss (18.14 to 24.70 ps, `pulse` bench),
all of it in the 1-fin delay stage and the 2-fin NOR, whose loads were mostly wire, and the
loop's deterministic jitter grew with it (note Doubled wire loads: deterministic jitter follows
the injection pulse's width). The stage is now a 3-fin inverter into a 32-fin gate load and a NOR
at three times its fins: 12.27, 17.07 and 8.91 ps at tt, ss and ff (`pulse` bench, schematic,
tree of commit 9f7b0d8), within 0.2 ps of the 1-fin stage at tt and ff and 1.1 ps narrower at
ss, and 18.55 ps at ss with doubled wire loads (+8.7%).
