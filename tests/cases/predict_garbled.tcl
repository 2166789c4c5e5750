# prediction with a garbled c_mem
set prediction {
    full_scale 60e-9
    corners {
        tt {c_mem 5.39e-14x delta_v 0.85 t_ref 1.8e-9 leak 0.3e-9}
    }
    points {}
}
