* Tank inductor model
* The kit has no inductor model, so the tank coil is a lumped centre-tapped
* pair. Series loss sets Q = 20 for the differential mode at 4.596 GHz, and
* k = 0.5 is a typical coupling between the halves of a symmetric spiral.
.subckt furlo_ind tp tn ct
.param lhalf=0.3333n kcouple=0.5 fq=4.596g qdiff=20
.param rhalf={2*3.14159265*fq*2*lhalf*(1+kcouple)/(2*qdiff)}
l1 tp a {lhalf}
r1 a ct {rhalf}
l2 ct b {lhalf}
r2 b tn {rhalf}
k12 l1 l2 {kcouple}
.ends furlo_ind
