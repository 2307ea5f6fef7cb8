* finger study case: a stand-in vco of resistors whose operating point is known by hand, tp 1.08 V, tn 0.96 V,
* cs 0.4 V (200 uA into 2 kohm), gbp 0.6 V and xvar_gp 0.9 V
.subckt vco VDD VSS VTUNE IBIAS OUTP OUTN
rtp VDD tp 1k
rtp_low tp VSS 9k
rtn VDD tn 2k
rtn_low tn VSS 8k
rcs IBIAS cs 1
rcs_low cs VSS 2k
rgbp OUTP gbp 3k
rgbp_low gbp VSS 3k
rgp VDD xvar_gp 1k
rgp_low xvar_gp VTUNE 3k
.ends vco
