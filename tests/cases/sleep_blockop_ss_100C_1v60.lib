/* Case: the leakage of the small block's cells, cut from the ss_100C_1v60 library */
library ("keeperslice__ss_100C_1v60") {
    leakage_power_unit : "1nW";
    cell ("dom_and2_1_mixed") {
        area : 11.2608;
        cell_leakage_power : 0.0228148;
        leakage_power () {
            when : "!A&!B&!CLK";
            value : 0.0123833;
        }
        leakage_power () {
            when : "!A&!B&CLK";
            value : 0.0139451;
        }
        leakage_power () {
            when : "!A&B&!CLK";
            value : 0.0167362;
        }
        leakage_power () {
            when : "!A&B&CLK";
            value : 0.0373362;
        }
        leakage_power () {
            when : "A&!B&!CLK";
            value : 0.0174837;
        }
        leakage_power () {
            when : "A&!B&CLK";
            value : 0.0342325;
        }
        leakage_power () {
            when : "A&B&!CLK";
            value : 0.0454534;
        }
        leakage_power () {
            when : "A&B&CLK";
            value : 0.00494822;
        }
    }
    cell ("dom_ao21_1_fast") {
        area : 13.1376;
        cell_leakage_power : 1.98591;
        leakage_power () {
            when : "!A1&!A2&!B1&!CLK";
            value : 2.86187;
        }
        leakage_power () {
            when : "!A1&!A2&!B1&CLK";
            value : 2.88669;
        }
        leakage_power () {
            when : "!A1&!A2&B1&!CLK";
            value : 2.8916;
        }
        leakage_power () {
            when : "!A1&!A2&B1&CLK";
            value : 0.00494822;
        }
        leakage_power () {
            when : "!A1&A2&!B1&!CLK";
            value : 2.86352;
        }
        leakage_power () {
            when : "!A1&A2&!B1&CLK";
            value : 2.90698;
        }
        leakage_power () {
            when : "!A1&A2&B1&!CLK";
            value : 2.89173;
        }
        leakage_power () {
            when : "!A1&A2&B1&CLK";
            value : 0.00494822;
        }
        leakage_power () {
            when : "A1&!A2&!B1&!CLK";
            value : 2.86283;
        }
        leakage_power () {
            when : "A1&!A2&!B1&CLK";
            value : 2.91008;
        }
        leakage_power () {
            when : "A1&!A2&B1&!CLK";
            value : 2.89166;
        }
        leakage_power () {
            when : "A1&!A2&B1&CLK";
            value : 0.00494822;
        }
        leakage_power () {
            when : "A1&A2&!B1&!CLK";
            value : 2.89067;
        }
        leakage_power () {
            when : "A1&A2&!B1&CLK";
            value : 0.00494822;
        }
        leakage_power () {
            when : "A1&A2&B1&!CLK";
            value : 2.89216;
        }
        leakage_power () {
            when : "A1&A2&B1&CLK";
            value : 0.00494822;
        }
    }
    cell ("xor2_1_mixed") {
        area : 18.768;
        cell_leakage_power : 0.576489;
        leakage_power () {
            when : "!A&!B";
            value : 2.23966;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0171667;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0368032;
        }
        leakage_power () {
            when : "A&B";
            value : 0.0123236;
        }
    }
}
