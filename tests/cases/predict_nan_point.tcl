# one-corner prediction whose 100% point has a rate of nan
set prediction {
    full_scale 60e-9
    corners {
        tt {c_mem 5.39e-14 delta_v 0.85 t_ref 1.8e-9 leak 0.3e-9}
    }
    points {
        tt {
            10 {current 6e-09 rate 1.2438e+05 period 8.0397e-06}
            50 {current 3e-08 rate 6.4749e+05 period 1.5444e-06}
            100 {current 6e-08 rate nan period 7.6923e-07}
        }
    }
}
