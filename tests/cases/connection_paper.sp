DVCC universal biquad, connection of the reference paper with ideal sources
.param a1=1 a2=1 b1=1 b2=1
.param r1=50k r2=50k c1=10p c2=10p

* TYPE (E) INPUTS
Vin1 vin1 0 dc 0 ac 1
Vin3 vin3 vin1 0
Vin2 vin2 0 0
Vin4 vin4 0 0

* PASSIVES
R1 vin1 n2 {r1}
C1 n2 vin2 {c1}
C2 n1 vin3 {c2}
R2 n3 vin4 {r2}

* DVCC, Y1 AND Z1 AT N2, Y2 AND Z2 AT N1, X AT N3
* Vx carries the current that X drives into its node, and each F source pushes
* b times that current into its Z node, which makes both Z outputs plus type.
Ey1 xy1 0 n2 0 {a1}
Ey2 xy2 xy1 0 n1 {a2}
Vx xy2 n3 0
Fz1 0 n2 Vx {b1}
Fz2 0 n1 Vx {b2}

.control
set num_threads=1
set numdgt=10

* pole pair
pz vin1 0 n2 0 vol pol
print all

* outputs at 100 Hz, fo and 10 MHz
ac lin 1 100 100
print frequency vm(n1) vm(n2) vm(n3)
ac lin 1 318.31k 318.31k
print frequency vm(n1) vm(n2) vm(n3)
ac lin 1 10meg 10meg
print frequency vm(n1) vm(n2) vm(n3)
.endc

.end
