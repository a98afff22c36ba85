* made-up rppd with a head resistance of 40 Ohm um
.subckt rhigh 1 2 bn
.param w=0.5e-6 l=0.5e-6
+rzspec=99e-6
R1 1 2 R=1360
.ends rhigh

.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0 m=1
+rzspec=40e-6
R1 1 2 R=300
.ends rppd
