* Port injections for the Z matrix

* Port 1 in_p, 2 in_n, 3 out; the benches switch them by their ac levels
.param port=1
Iz1 0 rf_in_p dc 0 ac {port==1 ? 1 : 0}
Iz2 0 rf_in_n dc 0 ac {port==2 ? 1 : 0}
Iz3 0 rf_out dc 0 ac {port==3 ? 1 : 0}

* DC return of the AC-coupled inputs, far above the port impedance
Rdc1 rf_in_p 0 1meg
Rdc2 rf_in_n 0 1meg
