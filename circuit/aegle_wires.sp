* AEGLE wire loads outside the drawn core
.subckt aegle_wires vss gm gate lo_p lo_n lo2x

* Routes from the core's edge to the inductors and the varactor banks, about 150 um of 3 um
* TopMetal2 for each tank net and 60 um for the gate inductor's two ends, at 0.05 fF/um
* (plate and fringe over substrate). The core's own wiring comes from its extraction.
xwgm gm vss cparasitic c=3f
xwgate gate vss cparasitic c=3f
xwlop lo_p vss cparasitic c=8f
xwlon lo_n vss cparasitic c=8f
xwlo2x lo2x vss cparasitic c=8f
.ends aegle_wires
