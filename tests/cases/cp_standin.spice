* Stand-in cp of switched ideal sources: i_source out of OUT with UP high, i_sink into OUT with DN high,
* i_leak into OUT always (the run sets all three)
.subckt cp VDD VSS IREF UP DN OUT
rref IREF VSS 10k
gsource VDD OUT UP VSS {i_source / 1.2}
gsink OUT VSS DN VSS {i_sink / 1.2}
ileak OUT VSS {i_leak}
.ends
