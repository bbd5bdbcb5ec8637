* ------------------------------------------------------------------
* welcs_sampler.spice   four-channel delay-line sampler
* ------------------------------------------------------------------

.subckt welcs_sampler in_p0 in_n0 in_p1 in_n1 in_p2 in_n2 in_p3 in_n3 node_p node_n
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 vdd vss

* channel 0
xcell0 in_p0 in_n0 node_p node_n wr0 rd0 vdd vss welcs_memcell
xcell1 in_p0 in_n0 node_p node_n wr1 rd1 vdd vss welcs_memcell
xcell2 in_p0 in_n0 node_p node_n wr2 rd2 vdd vss welcs_memcell

* channel 1
xcell3 in_p1 in_n1 node_p node_n wr3 rd3 vdd vss welcs_memcell
xcell4 in_p1 in_n1 node_p node_n wr4 rd4 vdd vss welcs_memcell
xcell5 in_p1 in_n1 node_p node_n wr5 rd5 vdd vss welcs_memcell

* channel 2
xcell6 in_p2 in_n2 node_p node_n wr6 rd6 vdd vss welcs_memcell
xcell7 in_p2 in_n2 node_p node_n wr7 rd7 vdd vss welcs_memcell
xcell8 in_p2 in_n2 node_p node_n wr8 rd8 vdd vss welcs_memcell

* channel 3
xcell9 in_p3 in_n3 node_p node_n wr9 rd9 vdd vss welcs_memcell
xcell10 in_p3 in_n3 node_p node_n wr10 rd10 vdd vss welcs_memcell
xcell11 in_p3 in_n3 node_p node_n wr11 rd11 vdd vss welcs_memcell
.ends welcs_sampler
