# TIE fit on short locked records

A plain least-squares line through edge time against edge index, fitted to ten reference cycles of a
locked clock, is tilted by the injection sawtooth itself: within each reference cycle the sawtooth is a
ramp, so it correlates with the edge index. On the synthetic 16-edge sawtooth of 3.0 ps peak to peak
over ten cycles this gives 3.23 ps of DJ, 7.8% high (the tilt grows as 1/cycles). With f_ref given,
`tie`, `dj_pp` and `spur_dbc` fit the line through the means of whole reference cycles instead, which a
periodic error cannot tilt; the same record then gives 3.000 ps and the spur matches the sawtooth's
Fourier series to 1e-11 dB. Figures from a locked run are taken with f_ref.
