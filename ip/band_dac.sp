.subckt band_dac itune b0 b1 b2 b3 b4 nbias vdd vss

* offset, always on: five units keep code 0 under 2.8 GHz at ff and 125 c
Noffset0 itune nbias offset0 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ 32 fins: 3 sigma carry under half an lsb
Roffset0 offset0 vss {9.5k*rscale}
Noffset1 itune nbias offset1 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Roffset1 offset1 vss {9.5k*rscale}
Noffset2 itune nbias offset2 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Roffset2 offset2 vss {9.5k*rscale}
Noffset3 itune nbias offset3 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Roffset3 offset3 vss {9.5k*rscale}
Noffset4 itune nbias offset4 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Roffset4 offset4 vss {9.5k*rscale}

* bit 0, 1 unit, gate steered
Nbar0_n bar0 b0 vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ inverter
Nbar0_p bar0 b0 vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ inverter
Npass0_n nbias b0 gate0 vss nmos_lvt l=20n nfin=16 asej=11.664f adej=11.664f psej=918n pdej=918n $ 16 fins: its thermal noise reaches 1 unit
Npass0_p nbias bar0 gate0 vdd pmos_lvt l=20n nfin=16 asej=11.664f adej=11.664f psej=918n pdej=918n $ 16 fins: its thermal noise reaches 1 unit
Nclamp0 gate0 bar0 vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ off: gate to vss
Nbit0_0 itune gate0 bit0_0 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit0_0 bit0_0 vss {9.5k*rscale}

* bit 1, 2 units, gate steered
Nbar1_n bar1 b1 vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ inverter
Nbar1_p bar1 b1 vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ inverter
Npass1_n nbias b1 gate1 vss nmos_lvt l=20n nfin=16 asej=11.664f adej=11.664f psej=918n pdej=918n $ 16 fins: its thermal noise reaches 2 units
Npass1_p nbias bar1 gate1 vdd pmos_lvt l=20n nfin=16 asej=11.664f adej=11.664f psej=918n pdej=918n $ 16 fins: its thermal noise reaches 2 units
Nclamp1 gate1 bar1 vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ off: gate to vss
Nbit1_0 itune gate1 bit1_0 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit1_0 bit1_0 vss {9.5k*rscale}
Nbit1_1 itune gate1 bit1_1 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit1_1 bit1_1 vss {9.5k*rscale}

* bit 2, 4 units, gate steered
Nbar2_n bar2 b2 vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ inverter
Nbar2_p bar2 b2 vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ inverter
Npass2_n nbias b2 gate2 vss nmos_lvt l=20n nfin=16 asej=11.664f adej=11.664f psej=918n pdej=918n $ 16 fins: its thermal noise reaches 4 units
Npass2_p nbias bar2 gate2 vdd pmos_lvt l=20n nfin=16 asej=11.664f adej=11.664f psej=918n pdej=918n $ 16 fins: its thermal noise reaches 4 units
Nclamp2 gate2 bar2 vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ off: gate to vss
Nbit2_0 itune gate2 bit2_0 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit2_0 bit2_0 vss {9.5k*rscale}
Nbit2_1 itune gate2 bit2_1 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit2_1 bit2_1 vss {9.5k*rscale}
Nbit2_2 itune gate2 bit2_2 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit2_2 bit2_2 vss {9.5k*rscale}
Nbit2_3 itune gate2 bit2_3 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit2_3 bit2_3 vss {9.5k*rscale}

* bit 3, 8 units, gate steered
Nbar3_n bar3 b3 vss vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ drives the wider pass gate
Nbar3_p bar3 b3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ drives the wider pass gate
Npass3_n nbias b3 gate3 vss nmos_lvt l=20n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ 32 fins: its thermal noise reaches 8 units
Npass3_p nbias bar3 gate3 vdd pmos_lvt l=20n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ 32 fins: its thermal noise reaches 8 units
Nclamp3 gate3 bar3 vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ off: gate to vss
Nbit3_0 itune gate3 bit3_0 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit3_0 bit3_0 vss {9.5k*rscale}
Nbit3_1 itune gate3 bit3_1 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit3_1 bit3_1 vss {9.5k*rscale}
Nbit3_2 itune gate3 bit3_2 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit3_2 bit3_2 vss {9.5k*rscale}
Nbit3_3 itune gate3 bit3_3 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit3_3 bit3_3 vss {9.5k*rscale}
Nbit3_4 itune gate3 bit3_4 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit3_4 bit3_4 vss {9.5k*rscale}
Nbit3_5 itune gate3 bit3_5 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit3_5 bit3_5 vss {9.5k*rscale}
Nbit3_6 itune gate3 bit3_6 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit3_6 bit3_6 vss {9.5k*rscale}
Nbit3_7 itune gate3 bit3_7 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit3_7 bit3_7 vss {9.5k*rscale}

* bit 4, 16 units, gate steered
Nbar4_n bar4 b4 vss vss nmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ drives the wider pass gate
Nbar4_p bar4 b4 vdd vdd pmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ drives the wider pass gate
Npass4_n nbias b4 gate4 vss nmos_lvt l=20n nfin=64 asej=46.656f adej=46.656f psej=3510n pdej=3510n $ 64 fins: its thermal noise reaches 16 units
Npass4_p nbias bar4 gate4 vdd pmos_lvt l=20n nfin=64 asej=46.656f adej=46.656f psej=3510n pdej=3510n $ 64 fins: its thermal noise reaches 16 units
Nclamp4 gate4 bar4 vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ off: gate to vss
Nbit4_0 itune gate4 bit4_0 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit4_0 bit4_0 vss {9.5k*rscale}
Nbit4_1 itune gate4 bit4_1 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit4_1 bit4_1 vss {9.5k*rscale}
Nbit4_2 itune gate4 bit4_2 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit4_2 bit4_2 vss {9.5k*rscale}
Nbit4_3 itune gate4 bit4_3 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit4_3 bit4_3 vss {9.5k*rscale}
Nbit4_4 itune gate4 bit4_4 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit4_4 bit4_4 vss {9.5k*rscale}
Nbit4_5 itune gate4 bit4_5 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit4_5 bit4_5 vss {9.5k*rscale}
Nbit4_6 itune gate4 bit4_6 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit4_6 bit4_6 vss {9.5k*rscale}
Nbit4_7 itune gate4 bit4_7 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit4_7 bit4_7 vss {9.5k*rscale}
Nbit4_8 itune gate4 bit4_8 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit4_8 bit4_8 vss {9.5k*rscale}
Nbit4_9 itune gate4 bit4_9 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit4_9 bit4_9 vss {9.5k*rscale}
Nbit4_10 itune gate4 bit4_10 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit4_10 bit4_10 vss {9.5k*rscale}
Nbit4_11 itune gate4 bit4_11 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit4_11 bit4_11 vss {9.5k*rscale}
Nbit4_12 itune gate4 bit4_12 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit4_12 bit4_12 vss {9.5k*rscale}
Nbit4_13 itune gate4 bit4_13 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit4_13 bit4_13 vss {9.5k*rscale}
Nbit4_14 itune gate4 bit4_14 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit4_14 bit4_14 vss {9.5k*rscale}
Nbit4_15 itune gate4 bit4_15 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ unit
Rbit4_15 bit4_15 vss {9.5k*rscale}

* wire loads
Cw_offset0 offset0 vss {cwire}
Cw_offset1 offset1 vss {cwire}
Cw_offset2 offset2 vss {cwire}
Cw_offset3 offset3 vss {cwire}
Cw_offset4 offset4 vss {cwire}
Cw_bar0 bar0 vss {cwire}
Cw_gate0 gate0 vss {cwire}
Cw_bit0_0 bit0_0 vss {cwire}
Cw_bar1 bar1 vss {cwire}
Cw_gate1 gate1 vss {cwire}
Cw_bit1_0 bit1_0 vss {cwire}
Cw_bit1_1 bit1_1 vss {cwire}
Cw_bar2 bar2 vss {cwire}
Cw_gate2 gate2 vss {cwire}
Cw_bit2_0 bit2_0 vss {cwire}
Cw_bit2_1 bit2_1 vss {cwire}
Cw_bit2_2 bit2_2 vss {cwire}
Cw_bit2_3 bit2_3 vss {cwire}
Cw_bar3 bar3 vss {cwire}
Cw_gate3 gate3 vss {cwire}
Cw_bit3_0 bit3_0 vss {cwire}
Cw_bit3_1 bit3_1 vss {cwire}
Cw_bit3_2 bit3_2 vss {cwire}
Cw_bit3_3 bit3_3 vss {cwire}
Cw_bit3_4 bit3_4 vss {cwire}
Cw_bit3_5 bit3_5 vss {cwire}
Cw_bit3_6 bit3_6 vss {cwire}
Cw_bit3_7 bit3_7 vss {cwire}
Cw_bar4 bar4 vss {cwire}
Cw_gate4 gate4 vss {cwire}
Cw_bit4_0 bit4_0 vss {cwire}
Cw_bit4_1 bit4_1 vss {cwire}
Cw_bit4_2 bit4_2 vss {cwire}
Cw_bit4_3 bit4_3 vss {cwire}
Cw_bit4_4 bit4_4 vss {cwire}
Cw_bit4_5 bit4_5 vss {cwire}
Cw_bit4_6 bit4_6 vss {cwire}
Cw_bit4_7 bit4_7 vss {cwire}
Cw_bit4_8 bit4_8 vss {cwire}
Cw_bit4_9 bit4_9 vss {cwire}
Cw_bit4_10 bit4_10 vss {cwire}
Cw_bit4_11 bit4_11 vss {cwire}
Cw_bit4_12 bit4_12 vss {cwire}
Cw_bit4_13 bit4_13 vss {cwire}
Cw_bit4_14 bit4_14 vss {cwire}
Cw_bit4_15 bit4_15 vss {cwire}
.ends
