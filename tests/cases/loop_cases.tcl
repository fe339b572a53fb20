# parameters of the ideal-loop netlists, shared by their generator and the hand calculation of tests/loop.test
proc defaults {} {
    return {
        about "two-pole differential loop" sense cm_sense rs 1 rq 1 ends 1
        gm1 0.1m r1 100k c1 15.9155p gm2 10m r2 1k
        ga 1m ra 10k ca 0 gb 0 rh 1k ch 0 rb 1k cb 0 go 1m
        gq 1m rqq 10k cqq 1p cs 1p rq_width 0.69 rq_length 20
    }
}

proc cases {} {
    return {
        two_pole {}
        three_crossings {
            about "common mode crosses down, up and down, the least margin at the last"
            ga 1m ra 10k ca 159.155p gb 3m rb 1k cb 5.30516p rh 1k ch 53.0516p
        }
        two_crossings_first {
            about "common mode crosses down, then up, the least margin at the first"
            r2 50 go 20m ga 1m ra 10k ca 159.155p gb 3m rb 1k cb 0 rh 1k ch 15.9155p
        }
        two_crossings_last {
            about "common mode crosses up, then down, the least margin at the last"
            ga 0 gb 3m rb 1k cb 15.9155p rh 1k ch 159.155p
        }
        iq_loop {
            about "quiescent-current loop of one crossing, broken at the sink_gate end of Rq"
            gq 2m rqq 20k cqq 47p cs 1.5p rq_length 40
        }
        no_rq { about "Rq missing" rq 0 }
        no_cm_sense { about "no net cm_sense" sense cm_node }
        no_ends { about "a subcircuit without its .ends" ends 0 }
    }
}
