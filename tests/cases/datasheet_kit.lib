library ("nokit_tt") {
    technology("cmos");
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    /* the same states as ours, written otherwise and in another order */
    cell ("kit_xor2_1") {
        leakage_power () {
            value : 0.0040000000;
            when : "B&A";
        }
        leakage_power () {
            value : 0.0010000000;
            when : "!B & !A";
        }
        leakage_power () {
            value : 0.0030000000;
            when : "(A&!B)";
        }
        leakage_power () {
            value : 0.0020000000;
            when : "B&!A";
        }
        area : 8.7584000000;
        cell_leakage_power : 0.0025000000;
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            internal_power () {
                related_pin : "A";
                rise_power ("scalar") {
                    values ("0.0010000000, 0.0020000000", \
                        "0.0030000000, 0.0040000000");
                }
            }
        }
    }
    cell ("kit_xor2_three") {
        leakage_power () {
            value : 0.0010000000;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0020000000;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0030000000;
            when : "A&!B";
        }
        cell_leakage_power : 0.0020000000;
    }
    cell ("kit_xor2_twice") {
        leakage_power () {
            value : 0.0010000000;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0020000000;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0030000000;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0040000000;
            when : "A&B";
        }
        leakage_power () {
            value : 0.0050000000;
            when : "B&A";
        }
        cell_leakage_power : 0.0030000000;
    }
    cell ("kit_inv_quiet") {
        area : 3.7536000000;
        cell_leakage_power : 0.0050000000;
        pin ("A") {
            direction : "input";
        }
    }
}
