/* Case: the leakage of the small block's cells, cut from the tt_025C_1v80 library */
library ("keeperslice__tt_025C_1v80") {
    leakage_power_unit : "1nW";
    cell ("dom_and2_1_mixed") {
        area : 11.2608;
        cell_leakage_power : 0.00495224;
        leakage_power () {
            when : "!A&!B&!CLK";
            value : 0.00280256;
        }
        leakage_power () {
            when : "!A&!B&CLK";
            value : 0.00296402;
        }
        leakage_power () {
            when : "!A&B&!CLK";
            value : 0.00305356;
        }
        leakage_power () {
            when : "!A&B&CLK";
            value : 0.00675779;
        }
        leakage_power () {
            when : "A&!B&!CLK";
            value : 0.00304877;
        }
        leakage_power () {
            when : "A&!B&CLK";
            value : 0.00583693;
        }
        leakage_power () {
            when : "A&B&!CLK";
            value : 0.00698481;
        }
        leakage_power () {
            when : "A&B&CLK";
            value : 0.00816946;
        }
    }
    cell ("dom_ao21_1_fast") {
        area : 13.1376;
        cell_leakage_power : 0.379791;
        leakage_power () {
            when : "!A1&!A2&!B1&!CLK";
            value : 0.545132;
        }
        leakage_power () {
            when : "!A1&!A2&!B1&CLK";
            value : 0.549202;
        }
        leakage_power () {
            when : "!A1&!A2&B1&!CLK";
            value : 0.549229;
        }
        leakage_power () {
            when : "!A1&!A2&B1&CLK";
            value : 0.00817106;
        }
        leakage_power () {
            when : "!A1&A2&!B1&!CLK";
            value : 0.545162;
        }
        leakage_power () {
            when : "!A1&A2&!B1&CLK";
            value : 0.552078;
        }
        leakage_power () {
            when : "!A1&A2&B1&!CLK";
            value : 0.549234;
        }
        leakage_power () {
            when : "!A1&A2&B1&CLK";
            value : 0.00817106;
        }
        leakage_power () {
            when : "A1&!A2&!B1&!CLK";
            value : 0.545159;
        }
        leakage_power () {
            when : "A1&!A2&!B1&CLK";
            value : 0.552998;
        }
        leakage_power () {
            when : "A1&!A2&B1&!CLK";
            value : 0.549234;
        }
        leakage_power () {
            when : "A1&!A2&B1&CLK";
            value : 0.00817106;
        }
        leakage_power () {
            when : "A1&A2&!B1&!CLK";
            value : 0.549063;
        }
        leakage_power () {
            when : "A1&A2&!B1&CLK";
            value : 0.00817106;
        }
        leakage_power () {
            when : "A1&A2&B1&!CLK";
            value : 0.549306;
        }
        leakage_power () {
            when : "A1&A2&B1&CLK";
            value : 0.00817106;
        }
    }
    cell ("xor2_1_mixed") {
        area : 18.768;
        cell_leakage_power : 0.100009;
        leakage_power () {
            when : "!A&!B";
            value : 0.384327;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.00298642;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.00622712;
        }
        leakage_power () {
            when : "A&B";
            value : 0.00649721;
        }
    }
}
