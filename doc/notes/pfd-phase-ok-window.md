# pfd: phase_ok window

The first sampler used four 40 nm inverters in each 30 ps delay. At tt it still reported phase_ok = 1
at +40 and -40 ps, so the window was wider than 40 ps. With two 40 nm stages the late side closed
between 24 and 30 ps, but -36 ps still passed: the flip-flop setup time adds to the early check
(delayed divided edge sampled at the reference edge) and subtracts from the late check. The early-side
delay now uses two 20 nm stages, the late-side delay two 40 nm stages; at tt both +40 and -40 ps fail
and +/-20 ps pass.
