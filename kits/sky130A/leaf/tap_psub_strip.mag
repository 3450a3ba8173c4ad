magic
tech sky130A
magscale 1 2
timestamp 1797811200
<< mvpsubdiff >>
rect 0 0 100 43
rect 0 43 33 77
rect 67 43 100 77
rect 0 77 100 120
<< mvpsubdiffcont >>
rect 33 43 67 77
<< locali >>
rect 0 0 100 43
rect 0 43 33 77
rect 67 43 100 77
rect 0 77 100 120
<< viali >>
rect 33 43 67 77
<< metal1 >>
rect 0 0 100 43
rect 0 43 33 77
rect 67 43 100 77
rect 0 77 100 120
<< labels >>
rlabel metal1 33 43 67 77 0 b
<< properties >>
string FIXED_BBOX 0 0 100 120
<< end >>
