Ideal DVCC biquad, case notch_gn3_100n, type (e), written by tests/cases/ideal/generate.tcl
.param r1=50e3 r2=50e3 c1=10e-12 c2=10e-12
.param a1=1 a2=1 b1=1 b2=1

* INPUTS
Vsig sig 0 dc 0 ac 1
Vin1 vin1 sig 0
Vin2 vin2 0 0
Vin3 vin3 sig 0
Vin4 vin4 0 0

* PASSIVES
R1 vin1 n2 {r1}
C1 n2 vin2 {c1}
C2 n1 vin3 {c2}
R2 n3 vin4 {r2}

* DVCC, Y1 AND Z1 AT N2, Y2 AND Z2 AT N1, X AT N3
Ey1 xy1 0 n2 0 {a1}
Ey2 xy2 xy1 0 n1 {a2}
Vx xy2 n3 0
Fz1 0 n2 Vx {b1}
Fz2 0 n1 Vx {b2}

* NOTCH BUDGET TERMS
Rn3 n3 0 10000000

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
ac dec 50 10k 10meg
wrdata ac.txt v(n1) v(n2) v(n3)
pz sig 0 n1 0 vol pol
print all
.endc

.end
