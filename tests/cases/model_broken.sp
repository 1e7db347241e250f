Two-port with a resistor of no value
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
r1 p1 p2 {undefined_value}
