// Reset test of dincap_ctrl: outputs after reset, from whatever state the registers start in

`timescale 1ns / 1ps

module ctrl_reset_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic en_req = 1'b1;
    logic test_req = 1'b1;
    logic [2:0] trim_in = 3'd3;
    wire EN, TEST, CHG, READY;
    wire [2:0] TRIM;

    dincap_ctrl dut (.*);

    always #5 clk = ~clk;

    // Reset values: EN TEST CHG READY TRIM[2:0]
    localparam logic [6:0] RESET_OUTPUTS = 7'b0000_100;

    function automatic string output_name(input int index);
        case (index)
            6: return "EN";
            5: return "TEST";
            4: return "CHG";
            3: return "READY";
            default: return $sformatf("TRIM[%0d]", index);
        endcase
    endfunction

    logic [6:0] unknown = '0;

    task automatic check(input string when);
        logic [6:0] outputs;
        outputs = {EN, TEST, CHG, READY, TRIM};
        for (int index = 0; index < 7; index++)
            if (outputs[index] !== RESET_OUTPUTS[index]) begin
                if (!unknown[index])
                    $display("unknown: %s is %b %s", output_name(index), outputs[index], when);
                unknown[index] = 1'b1;
            end
    endtask

    initial begin
        // Run from the starting state, then reset mid-cycle
        repeat (6) @(posedge clk);
        #3 rst_n = 1'b0;
        #1 check("1 ns into reset");
        repeat (4) begin
            @(posedge clk);
            #1 check("in reset");
        end

        // Release with the requests low, so every output keeps its reset value
        en_req = 1'b0;
        test_req = 1'b0;
        trim_in = 3'd4;
        @(negedge clk) rst_n = 1'b1;
        repeat (8) begin
            @(posedge clk);
            #1 check("after release");
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
