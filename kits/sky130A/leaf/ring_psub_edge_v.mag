magic
tech sky130A
magscale 1 2
timestamp 1797811200
<< mvpsubdiff >>
rect 0 0 120 33
rect 0 33 43 67
rect 77 33 120 67
rect 0 67 120 100
<< mvpsubdiffcont >>
rect 43 33 77 67
<< locali >>
rect 0 0 120 33
rect 0 33 43 67
rect 77 33 120 67
rect 0 67 120 100
<< viali >>
rect 43 33 77 67
<< metal1 >>
rect 0 0 120 33
rect 0 33 43 67
rect 77 33 120 67
rect 0 67 120 100
<< labels >>
rlabel metal1 43 33 77 67 0 b
<< properties >>
string FIXED_BBOX 0 0 120 100
<< end >>
