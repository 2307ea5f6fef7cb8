* Stand-in cp whose UP is active low (design review, C4): i_source out of OUT with UP low, i_sink into OUT with DN high,
* i_leak into OUT always (the run sets all three)
.subckt cp VDD VSS IREF UP DN OUT
rref IREF VSS 10k
gsource VDD OUT VDD UP {i_source / 1.2}
gsink OUT VSS DN VSS {i_sink / 1.2}
ileak OUT VSS {i_leak}
.ends
