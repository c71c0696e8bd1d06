magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797499999
<< metal1 >>
rect 0 440 96 484
rect 25 212 71 217
rect 0 -22 96 22
<< labels >>
rlabel metal1 0 440 96 484 0 VDD
port 1 nsew power bidirectional
<< end >>
