.note One link of the ring: a closed transmission gate from the cell before and an open one beside it,
.note so that every link carries the series gate and the junctions that the injection crossbar puts on cell 0's link.
.pins vdd:inout vss:inout inp:in inn:in outp:out outn:out
* TRUE
Mp_on_n inp vdd outp vss nfet_01v8 W=0.42 L=0.15
Mp_on_p inp vss outp vdd pfet_01v8 W=0.42 L=0.15
Mp_off_n inp vss outp vss nfet_01v8 W=0.42 L=0.15
Mp_off_p inp vdd outp vdd pfet_01v8 W=0.42 L=0.15
* COMPLEMENT
Mn_on_n inn vdd outn vss nfet_01v8 W=0.42 L=0.15
Mn_on_p inn vss outn vdd pfet_01v8 W=0.42 L=0.15
Mn_off_n inn vss outn vss nfet_01v8 W=0.42 L=0.15
Mn_off_p inn vdd outn vdd pfet_01v8 W=0.42 L=0.15
