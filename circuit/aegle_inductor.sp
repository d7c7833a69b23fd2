* Lumped on-chip inductor, series-loss model
.subckt aegle_inductor p n l=3n f=2.4g q=10 sigma=0
* mismatch draw, used only where sigma is set
.param draw = {agauss(0, 1, 1)}
lcoil p mid {l*(1 + sigma*draw)}
rloss mid n {6.283185307*f*l/q}
.ends aegle_inductor
