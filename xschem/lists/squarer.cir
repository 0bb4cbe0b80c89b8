.pins vdd:inout vss:inout inp:in inn:in out:out early:out outb:out
* REGENERATIVE PAIR
Min outb inp vss vss nfet_01v8 W=0.84 L=0.15
Mip early inn vss vss nfet_01v8 W=0.84 L=0.15
Mla outb early vdd vdd pfet_01v8 W=0.42 L=0.5
Mlb early outb vdd vdd pfet_01v8 W=0.42 L=0.5
* OUTPUT
Mout_p out outb vdd vdd pfet_01v8 W=0.84 L=0.15
Mout_n out outb vss vss nfet_01v8 W=0.42 L=0.15
