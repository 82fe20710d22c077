* antenna diodes with no transit time on their cards
.MODEL darea D (is=1e-19 n=1)
.subckt dantenna 1 2
D1 1 2 darea area=1
.ends dantenna
.subckt dpantenna 1 2
D1 1 2 darea area=1
.ends dpantenna
