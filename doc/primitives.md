# Primitives

## Cross-coupled pair (`xcp_pair`)

The pair is the VCO's negative resistance. It holds two sg13_lv_nmos devices of 12 um and l 0.13 um, each drawn as 8 fingers of 1.5 um in two rows, with one dummy finger at each row end and a substrate guard ring 0.5 um wide around it all.

| Row | Finger order |
|---|---|
| upper | A B B A A B B A |
| lower | B A A B B A A B |

Two neighbouring fingers that share a drain belong to one device, and the rows end on drains. The dummies are therefore drawn on Activ of their own, with gate, source and drain on VSS, so that no dummy gate faces a tank node (finding R6). The whole cell turns onto itself by 180 degrees with DA and DB exchanged, and the drains and gates of each device are joined on Metal3 spines at opposite sides.

The figures below come from `signoff run signoff/vco.toml` on the cell as it is committed (Magic's extraction in the pex check, netlist `build/signoff/vco/netlists/xcp_pair.spice`).

| Figure | Value |
|---|---|
| Area, including the guard ring | 55.56 um2 |
| Wiring capacitance, all nets | 16.77 fF |
| DA to CS, DB to CS | 4.96 fF each |
| DA to VSS, DB to VSS | 2.09 fF each |
| DA to DB | 1.75 fF |
| CS to VSS | 0.92 fF |

DA and DB carry equal wiring capacitance to every other net. The largest term is the coupling of each drain to the common source. Their Metal2 tracks run side by side, 0.21 um apart, over each row, which is likely the main part (the extraction does not split it by layer). The common source is a virtual ground for the differential signal, so the pair's wiring adds about 5.3 fF across the tank (2.48 fF from the two source couplings in series, 1.05 fF from the two VSS terms, 1.75 fF directly). That is part of the 25 fF of differential layout parasitics that the VCO sizing leaves room for.
