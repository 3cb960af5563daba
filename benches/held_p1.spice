alterparam held = 1
alter @vp1[dc] = $&supply
alter @vp2[dc] = 0
alter @vp2b[dc] = $&supply
alter @vgp1[dc] = $&boosted
alter @vgp1e[dc] = $&boosted
alter @vgp2[dc] = 0
alter @vgp2e[dc] = 0

* Dynamic gmin stepping is allowed for this search alone. Without it the
* point of resonator2 at ff_hot fell back to a transient one, which was no
* DC solution (its summing nodes sat 51 mV low and moved once released).
option gminsteps=1
op
option gminsteps=0
