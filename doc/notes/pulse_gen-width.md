# pulse_gen: pulse width

An 8 ps pulse at the 50% level did not reach the rail. With the injection gate and 1 fF of wire the
output inverter's own 10-90% edge is about 4.5 ps at tt even from an ideal input, and a NAND-plus-taper
generator set for 8 ps gave a runt of 0.55 to 0.65 V at tt and none at ff: below about 9 ps of delay
difference the NAND output does not swing fully and every later stage shrinks the pulse further.
The width is therefore set where the pulse is whole at every corner: one 40 nm delay stage against
the squared reference edge, then NAND, a 2-4 fin taper and a 10/12 fin output. Measured with
benches/pulse.sp: 11.4 ps at tt, 18.0 ps at ss, 6.4 ps at ff, peak 96% of vdd or more. The injection
strength should be set with the injection NMOS for this width, not by a narrower pulse.
