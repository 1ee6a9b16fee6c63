magic
tech sky130A
timestamp 1798188542
<< checkpaint >>
rect 1370 3370 3324 5124
rect -630 -630 1288 1088
<< via1 >>
rect 100 0 200 100
<< metal2 >>
rect 0 0 100 100
use ring_ntap  ring_ntap_0
timestamp 1798187644
transform 1 0 2047 0 1 4047
box -47 -47 647 447
use ring_ptap  ring_ptap_0
timestamp 1798187644
transform 1 0 29 0 1 29
box -29 -29 629 429
<< labels >>
rlabel metal2 0 0 100 100 0 VSS
port 1 nsew
<< end >>
