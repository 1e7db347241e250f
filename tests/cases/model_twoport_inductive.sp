Known two-port: as model_twoport.sp with a 1 nH shunt at port 2 in place of its capacitor
.temp 85
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
r1 p1 0 100
c1 p1 0 100f
r2 p1 p2 200
c2 p1 p2 20f
r3 p2 0 300
l3 p2 0 1n
g1 p2 0 p1 0 30m
