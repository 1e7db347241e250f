Known two-port with a probe: the probe carries 30 mS times v1 plus v2 over 300 ohm, and 1 mA of bias
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
r1 p1 0 100
c1 p1 p2 20f
r2 p2 x 300
g1 p2 x p1 0 30m
vprobe x 0 0
ifeed 0 x dc 1m
