# Carry mismatch runs: length of each transient

The carry runs of the osc bench (20 seeds, three points at each of the carries 7-8, 15-16 and
23-24, one ngspice run a seed) first used a fixed 1.2 ns stop to save time. At ss the band at
code 7 and vctrl 0.20 runs near 2.4 GHz, so only two rising edges fell after the 0.3 ns settling
time and no frequency could be measured. The stop is now taken from the nominal table at the same
temperature: settling plus four periods of the slowest carry band, which leaves at least three
edges under mismatch (1.94 ns at 125 C, 2.18 ns at -40 C). Against 3.5 ns runs the overlap moves
by about 0.003 steps. The operating point of each point costs about a third of the run, so a
shorter transient saves less than its length suggests.
