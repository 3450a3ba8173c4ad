magic
tech sky130A
magscale 1 2
timestamp 1797811200
<< mvpsubdiff >>
rect 0 0 120 43
rect 0 43 43 77
rect 77 43 120 77
rect 0 77 120 120
<< mvpsubdiffcont >>
rect 43 43 77 77
<< locali >>
rect 0 0 120 43
rect 0 43 43 77
rect 77 43 120 77
rect 0 77 120 120
<< viali >>
rect 43 43 77 77
<< metal1 >>
rect 0 0 120 43
rect 0 43 43 77
rect 77 43 120 77
rect 0 77 120 120
<< labels >>
rlabel metal1 43 43 77 77 0 b
<< properties >>
string FIXED_BBOX 0 0 120 120
<< end >>
