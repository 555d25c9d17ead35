# Junction capacitance of the BSIM-CMG devices

The kit's model cards set no junction areas, and BSIM-CMG takes the source and drain junction
area and perimeter (`asej`, `adej`, `psej`, `pdej`) from the instance, with zero as the default. A
device written with only `l` and `nfin` therefore has no junction capacitance at all, which made
every first ring and latch in these blocks run fast.

Every device of the IP now carries its areas: `asej = adej = nfin * 0.729f` (a 27 nm fin pitch
times a 27 nm diffusion length) and `psej = pdej = (2 * nfin + 2) * 27n`. With the model's default
unit capacitances this gives about 0.08 fF a side for two fins. The bench `junction` prints the
values at one operating point: at tt the 6-fin ramp reset device of the oscillator carries
`cjdt` = 0.188 fF and `cjst` = 0.191 fF, against 0.285 fF of gate capacitance
(`signoff sim signoff/tyrinjectclock.toml junction --corner tt`).

The kit's standard cells, used as bench loads and drivers, come from the kit's extracted netlists
as they are. Their device lines carry no junction areas, so their junction capacitance is zero; this
was left unchanged.
