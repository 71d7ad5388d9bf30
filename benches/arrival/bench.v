//------------------------------------------------------------------------------
// bench.v   D-arrival sweep of one canary model
//------------------------------------------------------------------------------

`timescale 1ns/1fs

module arrival_bench;
    // CLK low before the edge under test and high after it (ns)
    parameter real LOW  = 3.0;
    parameter real HIGH = 3.0;

    reg     clk;
    reg     d;
    wire    q;
    wire    err_pre;

    integer rising;
    real    arrival;
    reg     q_at_fall;
    reg     err_pre_at_fall;
    integer points;
    integer count;
    integer status;
    reg [8*1024:1] path;

    `CELL dut (.CLK(clk), .D(d), .ERR_PRE(err_pre), .Q(q));

    initial begin
        if (!$value$plusargs("points=%s", path)) begin
            $display("error no +points=FILE");
            $finish;
        end
        points = $fopen(path, "r");
        if (points == 0) begin
            $display("error cannot open the points file");
            $finish;
        end

        clk    = 0;
        count  = 0;
        status = $fscanf(points, "%d %f", rising, arrival);
        while (status == 2) begin
            // one cycle at the old value
            d = !rising;
            #(LOW)  clk = 1;
            #(HIGH) clk = 0;
            $display("settled %0d %b %b", count, q, err_pre);

            // the cycle under test, D arriving before the edge
            fork
                #(LOW - arrival / 1000.0) d = rising;
                #(LOW) clk = 1;
                #(LOW + HIGH) begin
                    q_at_fall       = q;
                    err_pre_at_fall = err_pre;
                    clk             = 0;
                end
            join
            $display("point %0d %b %b", count, q_at_fall, err_pre_at_fall);

            count  = count + 1;
            status = $fscanf(points, "%d %f", rising, arrival);
        end
        if (!$feof(points))
            $display("error unreadable points file after %0d points", count);
        $display("done %0d", count);
        $finish;
    end
endmodule
