// Jolmir model testbench

module jolmir_model_tb;

    real  vdd;
    logic en;
    real  vout [4];
    real  iout [4];
    int   failures = 0;

    // Known parameter set, with its currents worked out from the model's equations
    jolmir_model #(.I0(100.0e-6), .VDD0(1.2), .ROUT(10.0e6), .VK(0.1), .KV(0.05)) dut (
        .vdd(vdd), .en(en), .vout(vout), .iout(iout)
    );

    task automatic expect_current(input int lane, input real expected, input string what);
        real error;
        error = iout[lane] - expected;
        if (error < 0.0) error = -error;
        if (error > 1.0e-6 * expected) begin
            $display("FAIL %s: lane %0d draws %.9e A, expected %.9e A", what, lane + 1, iout[lane], expected);
            failures++;
        end else begin
            $display("pass %s: lane %0d draws %.9e A", what, lane + 1, iout[lane]);
        end
    endtask

    initial begin
        // Check that EN low gives zero current on every output
        $display("model: EN low");
        vdd = 1.2;
        en = 1'b0;
        vout = '{0.35, 0.6, 0.8, 1.0};
        #1;
        for (int lane = 0; lane < 4; lane++) begin
            if (iout[lane] != 0.0) begin
                $display("FAIL EN low: lane %0d draws %.9e A", lane + 1, iout[lane]);
                failures++;
            end
        end

        // Check the known currents at three output voltages
        // (I0 + (v - 0.6) / ROUT) * tanh(v / VK) / tanh(0.6 / VK)
        $display("model: known currents");
        en = 1'b1;
        vout = '{0.2, 0.6, 1.0, 0.35};
        #1;
        expect_current(0, 96.36538108e-6, "0.2 V, below the knee");
        expect_current(1, 100.0e-6, "0.6 V");
        expect_current(2, 100.0412289e-6, "1.0 V");
        expect_current(3, 99.79406162e-6, "0.35 V");

        // Check the supply coefficient at both supply ends
        $display("model: supply");
        vout = '{0.6, 0.6, 0.6, 0.6};
        vdd = 1.32;
        #1;
        expect_current(0, 100.6e-6, "1.32 V supply");
        vdd = 1.08;
        #1;
        expect_current(3, 99.4e-6, "1.08 V supply");

        // Check that every lane's current rises with its output voltage
        $display("model: monotonic from 1 mV to 1.2 V");
        vdd = 1.2;
        for (int lane = 0; lane < 4; lane++) begin
            real previous;
            previous = 0.0;
            for (int millivolts = 1; millivolts <= 1200; millivolts++) begin
                vout[lane] = millivolts / 1000.0;
                #1;
                if (iout[lane] <= previous) begin
                    $display("FAIL monotonic: lane %0d draws %.9e A at %0d mV, %.9e A below it",
                             lane + 1, iout[lane], millivolts, previous);
                    failures++;
                end
                previous = iout[lane];
            end
        end

        if (failures != 0) $fatal(1, "model: %0d checks failed", failures);
        $display("model: all checks passed");
        $finish;
    end

endmodule
