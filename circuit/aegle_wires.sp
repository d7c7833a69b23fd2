* AEGLE core wire loads, estimated until the core is drawn
.subckt aegle_wires vss gm gate lo_p lo_n lo2x

* the LO nets are routed as mirror images, so they carry equal loads
xwgm gm vss cparasitic c=5f
xwgate gate vss cparasitic c=5f
xwlop lo_p vss cparasitic c=15f
xwlon lo_n vss cparasitic c=15f
xwlo2x lo2x vss cparasitic c=10f
.ends aegle_wires
