// Every input vector of adder8_block against the adder8 reference
`timescale 1ns / 1ps
module adder8_tb;
    // The inputs change while CLK is low and the outputs are compared at the end of the
    // evaluate phase, just before CLK falls. Evaluate is 5 ns, several times the carry
    // chain, so the check holds with the cells' specify delays (-gspecify) as well as
    // without them. An output that changes at the compare or later fails the run.
    localparam real SETUP = 1.0;
    localparam real PRECHARGE = 5.0;
    localparam real EVALUATE = 5.0;
    localparam integer VECTORS = 1 << 17;

    reg CLK = 0;
    reg [7:0] a = 0;
    reg [7:0] b = 0;
    reg cin = 0;
    wire [7:0] sum;
    wire cout;
    wire cout_n;
    wire [7:0] expected_sum;
    wire expected_cout;

    adder8_block block (.CLK(CLK), .a(a), .b(b), .cin(cin), .sum(sum), .cout(cout), .cout_n(cout_n));
    adder8 reference (.a(a), .b(b), .cin(cin), .sum(expected_sum), .cout(expected_cout));

    // latest output change after CLK rises, in this vector and in all of them
    realtime rise_time = 0;
    realtime last_change = 0;
    realtime settle = 0;
    always @(sum, cout, cout_n)
        if (CLK)
            last_change = $realtime - rise_time;

    reg [7:0] seen_sum;
    reg seen_cout;
    reg seen_cout_n;

    integer vector;
    integer compared = 0;
    initial begin
        for (vector = 0; vector < VECTORS; vector = vector + 1) begin
            CLK = 0;
            #SETUP {a, b, cin} = vector[16:0];
            #(PRECHARGE - SETUP);
            rise_time = $realtime;
            last_change = 0;
            CLK = 1;
            #EVALUATE;

            // compare
            {seen_cout, seen_sum, seen_cout_n} = {cout, sum, cout_n};
            if ({seen_cout, seen_sum} !== {expected_cout, expected_sum} || seen_cout_n !== !expected_cout) begin
                // Hold CLK high for one more evaluate phase, so that outputs that are
                // only late are told apart from wrong ones.
                #EVALUATE;
                if ({cout, sum} === {expected_cout, expected_sum} && cout_n === !expected_cout)
                    $fatal(1, "late at a=%0d b=%0d cin=%0d: outputs settle %.3f ns after CLK rises, not before the compare at %.3f ns",
                        a, b, cin, last_change, EVALUATE);
                $fatal(1, "mismatch at a=%0d b=%0d cin=%0d: sum=%0d cout=%b cout_n=%b, expected sum=%0d cout=%b cout_n=%b",
                    a, b, cin, seen_sum, seen_cout, seen_cout_n, expected_sum, expected_cout, !expected_cout);
            end
            if (last_change >= EVALUATE)
                $fatal(1, "late at a=%0d b=%0d cin=%0d: outputs settle %.3f ns after CLK rises, not before the compare at %.3f ns",
                    a, b, cin, last_change, EVALUATE);
            if (last_change > settle)
                settle = last_change;
            compared = compared + 1;
        end
        $display("adder8_block: %0d vectors compared, outputs settle %.3f ns after CLK rises, within the %.3f ns evaluate phase",
            compared, settle, EVALUATE);
        $finish;
    end
endmodule
