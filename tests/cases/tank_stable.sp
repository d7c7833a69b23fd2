* Parallel tank with a lossy inductor: decays at r/(2L) + 1/(2RC), 5.13 dB/ns
ltank tank coil 4.4n
rcoil coil 0 3
ctank tank 0 1p
rtank tank 0 2k
