* ------------------------------------------------------------------------------
* harness.spice: supply rail, select drive and loads of every bench
* ------------------------------------------------------------------------------
* The deck supplies Vsupply (node vsupply), Vvddl and the select sources
* (nodes sel0 to sel3).

* Rail model
Rrail vsupply vrail 10
Lrail vrail   vdd   10n

* Select drive, 1 kohm from the tester's logic
Rsel0 sel0 tsel0 1k
Rsel1 sel1 tsel1 1k
Rsel2 sel2 tsel2 1k
Rsel3 sel3 tsel3 1k

* Loads
Cvref  vref  0 2p
Cvtest vtest 0 20p
