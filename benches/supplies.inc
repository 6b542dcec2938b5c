* Supplies, reference and test pin of the bench

* Supplies through the package network
Vsup vsup 0 {vdd}
Rsup vsup vsl 0.5
Lsup vsl vdd 0.5n
Vdig vdig 0 {vdd_dig}
Rdig vdig vdd_dig 1

* Bench reference current
Iref vsup iref 100u
Riref vsup iref 10meg

* Test pin held by the tester
Vtp vtp 0 1.2
Rtp vtp test 10
