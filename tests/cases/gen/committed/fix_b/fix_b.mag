magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< metal1 >>
rect 0 440 96 484
rect 25 22 71 35
rect 0 -22 96 22
<< labels >>
rlabel metal1 0 440 96 484 0 VDD
port 1 nsew power bidirectional
<< end >>
