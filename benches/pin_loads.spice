* Host input and routing load on each output pin
cmatch0 match0 0 10f
cmatch1 match1 0 10f
cmatch2 match2 0 10f
cmatch3 match3 0 10f
cmatch4 match4 0 10f
cmatch5 match5 0 10f
cmatch6 match6 0 10f
cmatch7 match7 0 10f
cmatch8 match8 0 10f
cmatch9 match9 0 10f
cmatch10 match10 0 10f
cmatch11 match11 0 10f
cmatch12 match12 0 10f
cmatch13 match13 0 10f
cmatch14 match14 0 10f
cmatch15 match15 0 10f
cready ready 0 10f
cbist_done bist_done 0 10f
cbist_pass bist_pass 0 10f
