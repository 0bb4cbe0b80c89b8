.pins vdd:inout vss:inout inp:in inn:in out:out early:out
* REGENERATIVE PAIR
Min a inp vss vss nfet_01v8 W=0.84 L=0.15
Mip early inn vss vss nfet_01v8 W=0.84 L=0.15
Mla a early vdd vdd pfet_01v8 W=0.42 L=0.5
Mlb early a vdd vdd pfet_01v8 W=0.42 L=0.5
* OUTPUT
Mout_p out a vdd vdd pfet_01v8 W=0.84 L=0.15
Mout_n out a vss vss nfet_01v8 W=0.42 L=0.15
