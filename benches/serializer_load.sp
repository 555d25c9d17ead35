.subckt serializer_load in vdd vss
x1a vss vdd in n1a INVx4_ASAP7_75t_R
x1b vss vdd in n1b INVx4_ASAP7_75t_R
xba n1a vdd vss serializer_branch
xbb n1b vdd vss serializer_branch
.ends

* 14.0 fF a branch: charge over swing at its input, 4.0 GHz, tt (benches/serializer_cap.sp)
.subckt serializer_load_lite in vdd vss
x1a vss vdd in n1a INVx4_ASAP7_75t_R
x1b vss vdd in n1b INVx4_ASAP7_75t_R
Cw_n1a n1a vss {14f*cscale}
Cw_n1b n1b vss {14f*cscale}
.ends

.subckt serializer_branch in vdd vss
Cw_in in vss {10f*cscale}
x2a vss vdd in n2a INVx4_ASAP7_75t_R
x2b vss vdd in n2b INVx4_ASAP7_75t_R
Cw_n2a n2a vss {5f*cscale}
Cw_n2b n2b vss {5f*cscale}
xf0 vss vdd n2a vss q0 DFFHQNx1_ASAP7_75t_R
xf1 vss vdd n2a vss q1 DFFHQNx1_ASAP7_75t_R
xf2 vss vdd n2a vss q2 DFFHQNx1_ASAP7_75t_R
xf3 vss vdd n2a vss q3 DFFHQNx1_ASAP7_75t_R
xf4 vss vdd n2b vss q4 DFFHQNx1_ASAP7_75t_R
xf5 vss vdd n2b vss q5 DFFHQNx1_ASAP7_75t_R
xf6 vss vdd n2b vss q6 DFFHQNx1_ASAP7_75t_R
xf7 vss vdd n2b vss q7 DFFHQNx1_ASAP7_75t_R
.ends
