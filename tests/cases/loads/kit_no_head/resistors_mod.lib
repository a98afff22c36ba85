* made-up rppd without a head resistance
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0 m=1
+weff=w+0.006e-6
R1 1 2 R=260
.ends rppd
