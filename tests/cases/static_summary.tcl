cell xor2_1 domino_input B fall_only {MP2 MN4 MPB}
params {load_ff 5 slew_ns 0.1 precharge_corner ss_100C_1v60}
confirmed {
    {code drawn slow {arcs {B_rise 200.0 B_rise_A 180.0 B_fall 150.0 B_fall_A 300.0}}}
    {code falling_fast slow {arcs {B_rise 199.0 B_rise_A 181.0 B_fall 120.0 B_fall_A 250.0}}}
}
