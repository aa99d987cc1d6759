// Jolmir real-number model

module jolmir_model #(
    parameter real I0 = 100.0e-6,   // lane current at VREF and VDD0 (A)
    parameter real VDD0 = 1.2,      // supply at which I0 was taken (V)
    parameter real ROUT = 40.0e6,   // output resistance above the knee (Ohm)
    parameter real VK = 0.08,       // knee scale: the lane falls 1 % short of I0 at 2.65 VK (V)
    parameter real KV = 0.0         // supply coefficient, share of I0 per volt (1/V)
) (
    input  real  vdd,
    input  logic en,
    input  real  vout [4],
    output real  iout [4]
);

    localparam real VREF = 0.6;

    // Current above the knee: I0 moved by the supply, plus the output conductance
    function automatic real saturated(input real v);
        real current;
        current = I0 * (1.0 + KV * (vdd - VDD0)) + (v - VREF) / ROUT;
        return current > 0.0 ? current : 0.0;
    endfunction

    // Fall-off below the knee, normalised to one at VREF
    function automatic real knee(input real v);
        return $tanh(v / VK) / $tanh(VREF / VK);
    endfunction

    // Lane currents, zero with EN low or the output at or below VSS
    always_comb begin
        for (int lane = 0; lane < 4; lane++) begin
            if (en !== 1'b1 || vout[lane] <= 0.0)
                iout[lane] = 0.0;
            else
                iout[lane] = saturated(vout[lane]) * knee(vout[lane]);
        end
    end

endmodule
