# written from the first-cut figures of the extracted neuron at 60 nA full scale, not by rate-sizer predict
set prediction {
    full_scale 60e-9
    corners {
        tt {c_mem 5.3901e-14 delta_v 0.85 t_ref 1.8e-9 leak 0.3e-9}
        ss_cold {c_mem 5.839e-14 delta_v 0.67 t_ref 2.6e-9 leak 0.3e-9}
        ff_hot {c_mem 4.9891e-14 delta_v 1.03 t_ref 1.3e-9 leak 0.3e-9}
        fs_cold {c_mem 5.4771e-14 delta_v 0.67 t_ref 2.6e-9 leak 0.3e-9}
        sf_cold {c_mem 5.1876e-14 delta_v 0.67 t_ref 2.6e-9 leak 0.3e-9}
        fs_hot {c_mem 5.31e-14 delta_v 1.03 t_ref 1.3e-9 leak 0.3e-9}
    }
    points {
        tt {
            10 {current 6e-09 rate 1.2438e+05 period 8.0397e-06}
            50 {current 3e-08 rate 6.4749e+05 period 1.5444e-06}
            100 {current 6e-08 rate 1.3e+06 period 7.6923e-07}
        }
        ss_cold {
            10 {current 6e-09 rate 1.4565e+05 period 6.866e-06}
            50 {current 3e-08 rate 7.5768e+05 period 1.3198e-06}
            100 {current 6e-08 rate 1.52e+06 period 6.579e-07}
        }
        ff_hot {
            10 {current 6e-09 rate 1.1091e+05 period 9.0167e-06}
            50 {current 3e-08 rate 5.7753e+05 period 1.7315e-06}
            100 {current 6e-08 rate 1.16e+06 period 8.6207e-07}
        }
        fs_cold {
            10 {current 6e-09 rate 1.5527e+05 period 6.4406e-06}
            50 {current 3e-08 rate 8.0764e+05 period 1.2382e-06}
            100 {current 6e-08 rate 1.62e+06 period 6.1728e-07}
        }
        sf_cold {
            10 {current 6e-09 rate 1.6393e+05 period 6.1003e-06}
            50 {current 3e-08 rate 8.5261e+05 period 1.1729e-06}
            100 {current 6e-08 rate 1.71e+06 period 5.8479e-07}
        }
        fs_hot {
            10 {current 6e-09 rate 1.042e+05 period 9.5966e-06}
            50 {current 3e-08 rate 5.4265e+05 period 1.8428e-06}
            100 {current 6e-08 rate 1.09e+06 period 9.1743e-07}
        }
    }
}
