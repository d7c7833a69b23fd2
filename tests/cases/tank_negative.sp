* The same tank with a negative resistor across it that outweighs its loss: grows at 1.07 dB/ns
ltank tank coil 4.4n
rcoil coil 0 3
ctank tank 0 1p
rtank tank 0 2k
rnegative tank 0 -700
