// Jolmir model output sweep

module jolmir_model_sweep #(
    parameter real I0 = 100.0e-6,
    parameter real VDD0 = 1.2,
    parameter real ROUT = 40.0e6,
    parameter real VK = 0.08,
    parameter real KV = 0.0,
    parameter real VDD = 1.2,
    parameter int  STOP_MV = 1050,
    parameter int  STEP_MV = 10
);

    real  vdd;
    logic en;
    real  vout [4];
    real  iout [4];

    jolmir_model #(.I0(I0), .VDD0(VDD0), .ROUT(ROUT), .VK(VK), .KV(KV)) dut (
        .vdd(vdd), .en(en), .vout(vout), .iout(iout)
    );

    // Step every lane together from 0 V and write one row per step
    initial begin
        int file;
        file = $fopen("model_sweep.txt", "w");
        if (file == 0) $fatal(1, "model: cannot write model_sweep.txt");
        vdd = VDD;
        en = 1'b1;
        $fdisplay(file, "v lane1 lane2 lane3 lane4");
        for (int millivolts = 0; millivolts <= STOP_MV; millivolts += STEP_MV) begin
            for (int lane = 0; lane < 4; lane++) vout[lane] = millivolts / 1000.0;
            #1;
            $fdisplay(file, "%.3f %.9e %.9e %.9e %.9e", millivolts / 1000.0, iout[0], iout[1], iout[2], iout[3]);
        end
        $fclose(file);
        $display("model: %0d steps written", STOP_MV / STEP_MV + 1);
        $finish;
    end

endmodule
