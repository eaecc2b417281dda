* cs_stage, extracted by Magic
.subckt cs_stage vdd vss in out ibias
X0 nd0 ng0 ns0 nb sg13_hv_nmos ad=0.95p pd=0.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X1 ns1 ng1 nd0 nb sg13_hv_nmos ad=0.95p pd=0.38u as=0.95p ps=0.38u w=5u l=1u pre_layout=0
X2 nd1 ng2 ns1 nb sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=0.38u w=5u l=1u pre_layout=0
X3 dd0 dg0 ds0 nwell sg13_hv_pmos ad=0.95p pd=0.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X4 ds1 dg1 dd0 nwell sg13_hv_pmos ad=0.95p pd=0.38u as=0.95p ps=0.38u w=5u l=1u pre_layout=0
X5 dd1 dg2 ds1 nwell sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=0.38u w=5u l=1u pre_layout=0
X6 ad0 ag0 as0 nwell sg13_hv_pmos ad=0.95p pd=0.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X7 as1 ag1 ad0 nwell sg13_hv_pmos ad=0.95p pd=0.38u as=0.95p ps=0.38u w=5u l=1u pre_layout=0
X8 ad1 ag2 as1 nwell sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=0.38u w=5u l=1u pre_layout=0
X9 bd0 bg0 bs0 nwell sg13_hv_pmos ad=0.95p pd=0.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X10 bs1 bg1 bd0 nwell sg13_hv_pmos ad=0.95p pd=0.38u as=0.95p ps=0.38u w=5u l=1u pre_layout=0
X11 bd1 bg2 bs1 nwell sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=0.38u w=5u l=1u pre_layout=0
Rw0 vdd vdd_r1 3
Rw1 vdd_r1 vdd_r2 3
Rw2 vdd_r2 vdd_r3 3
Rw3 ds0 vdd_r1 40
Rw4 ds1 vdd_r1 40
Rw5 as0 vdd_r2 40
Rw6 as1 vdd_r3 40
Rw7 bs0 vdd_r3 40
Rw8 bs1 vdd_r3 40
Rw9 nwell vdd_r2 15
Rw10 vss vss_r1 4
Rw11 ns0 vss_r1 30
Rw12 ns1 vss_r1 30
Rw13 nb vss_r1 20
Rw14 out out_r 5
Rw15 nd0 out_r 25
Rw16 nd1 out_r 25
Rw17 ad0 out_r 25
Rw18 ad1 out_r 25
Rw19 bd0 out_r 25
Rw20 bd1 out_r 25
Rw21 ibias pb_r1 6
Rw22 pb_r1 pb_r2 6
Rw23 dd0 pb_r1 25
Rw24 dd1 pb_r1 25
Rw25 dg0 dg1 12
Rw26 dg1 dg2 12
Rw27 dg1 pb_r1 20
Rw28 ag0 ag1 12
Rw29 ag1 ag2 12
Rw30 ag1 pb_r2 20
Rw31 bg0 bg1 12
Rw32 bg1 bg2 12
Rw33 bg1 pb_r2 20
Rw34 ng0 ng1 10
Rw35 ng1 ng2 10
Rw36 ng1 in 20
Cw0 out_r ng1 2e-15
Cw1 out_r vss_r1 2.2e-14
Cw2 pb_r1 vdd_r1 1.5e-14
Cw3 ad0 ag1 1.1e-15
Cw4 in vss_r1 5e-15
Cw5 bd1 pb_r2 1.3e-15
.ends cs_stage
