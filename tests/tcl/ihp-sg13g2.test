# kit: ihp-sg13g2
# ft::kit ihp-sg13g2 in a fresh magic process (the kit's leaves come later).
package require fathomtile

test ihp-sg13g2.kit.load {ft::kit ihp-sg13g2 loads in a fresh process} -body {
    list [ft::kit ihp-sg13g2] [tech name] [dict get [ft::Kit test] name]
} -result {ihp-sg13g2 ihp-sg13g2 ihp-sg13g2}

test ihp-sg13g2.kit.again {the same kit again is a no-op} -setup {
    ft::kit ihp-sg13g2
} -body {
    ft::kit ihp-sg13g2
} -result ihp-sg13g2

test ihp-sg13g2.kit.switch {sky130A after ihp-sg13g2 with a cell in memory fails; the tech stays} -setup {
    ft::kit ihp-sg13g2
    cellname create keepme
} -body {
    list [catch {ft::kit sky130A} msg] [string match "*kit ihp-sg13g2 is loaded*keepme*" $msg] [tech name]
} -result {1 1 ihp-sg13g2}

test ihp-sg13g2.pair.nodevice {ft::pair says that this kit has no devices yet, names the kit file and the leaves to draw, and builds nothing} -setup {
    ft::kit ihp-sg13g2
} -body {
    list [catch {ft::pair inp -dev sg13_hv_nmos -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB} msg] \
        [string match "*unknown device 'sg13_hv_nmos'*" $msg] [string match "*kit ihp-sg13g2 has no devices yet*" $msg] \
        [string match "*kits/ihp-sg13g2/kit.tcl *" $msg] \
        [string match "*<stem>_w<W>_l<L>_finger, _dummy and _end*kits/ihp-sg13g2/leaf" $msg] \
        [string match "*known:*" $msg] [cellname list exists inp]
} -result {1 1 1 1 1 0 0}

test ihp-sg13g2.caparray.nounit {ft::caparray says that this kit has no units yet and builds nothing} -setup {
    ft::kit ihp-sg13g2
} -body {
    list [catch {ft::caparray cc -unit cap_cmim -n 4 -centroid} msg] \
        [string match "*unknown unit 'cap_cmim': kit ihp-sg13g2 has no units yet;*kits/ihp-sg13g2/kit.tcl*<unit>_unit and <unit>_unit_dummy in *kits/ihp-sg13g2/leaf" $msg] [cellname list exists cc]
} -result {1 1 0}

test ihp-sg13g2.resarray.noresistor {ft::resarray says that this kit has no resistors yet and builds nothing} -setup {
    ft::kit ihp-sg13g2
} -body {
    list [catch {ft::resarray rz -dev rppd -w 1 -segments 6} msg] \
        [string match "*unknown resistor 'rppd': kit ihp-sg13g2 has no resistors yet;*kits/ihp-sg13g2/kit.tcl*<stem>_w<W>_seg and <stem>_w<W>_seg_dummy in *kits/ihp-sg13g2/leaf" $msg] [cellname list exists rz]
} -result {1 1 0}
