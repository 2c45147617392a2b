`timescale 1ns / 1ps

module reset_tb;

`ifndef SEED
    `define SEED 1
`endif

    localparam int UNKNOWN_CYCLES = 16;
    localparam int RANDOM_CYCLES = 16;
    localparam int RELEASED_CYCLES = 400;

    logic clks = 1'b0;
    logic rst_n;
    logic [2:0] addr;
    logic [7:0] wdata;
    logic we, re;
    logic [11:0] cnt;
    logic slip;

    logic [7:0] rdata;
    logic [4:0] n;
    logic [3:0] band;
    logic [4:0] trim;
    logic [2:0] preset;
    logic fll_en, dz_en, sspd_en, osc, cnt_gate, cnt_sel, cnt_clr, slip_clr, oe, bias_en, div_rstn;

    drisa_ctrl dut (.*);

    always #2 clks = ~clks;

    logic [40:0] outputs;
    assign outputs = {rdata, n, band, trim, preset, fll_en, dz_en, sspd_en, osc, cnt_gate, cnt_sel,
                      cnt_clr, slip_clr, oe, bias_en, div_rstn};

    integer seed = `SEED;
    integer unknown = 0;
    integer checked = 0;

    task automatic check(input string phase);
        for (int i = 0; i < $bits(outputs); i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown++;
                $display("unknown output bit %0d (%b) at %0t ns, %s", i, outputs[i], $time, phase);
            end
        end
        checked++;
    endtask

    task automatic randomise();
        addr = $random(seed);
        wdata = $random(seed);
        we = $random(seed);
        re = $random(seed);
        cnt = $random(seed);
        slip = $random(seed);
    endtask

    initial begin
        {addr, wdata, we, re, cnt, slip} = 'x;
        rst_n = 1'bx;

        // reset asserted between clock edges, every other input unknown
        #1.3 rst_n = 1'b0;
        #0.1 check("reset asserted");
        repeat (UNKNOWN_CYCLES) begin
            @(negedge clks);
            check("reset, inputs unknown");
        end

        repeat (RANDOM_CYCLES) begin
            @(negedge clks);
            randomise();
            check("reset, inputs random");
        end

        // released off the clock edge, inputs random every cycle
        #0.7 rst_n = 1'b1;
        repeat (RELEASED_CYCLES) begin
            @(negedge clks);
            check("released");
            randomise();
        end

        $display("checked_cycles = %0d", checked);
        $display("unknown_outputs = %0d", unknown);
        if (unknown != 0) $fatal(1, "unknown outputs after reset");
        $finish;
    end

endmodule
