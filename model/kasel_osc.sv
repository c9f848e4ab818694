// ------------------------------------------------------------------------------------------------
// kasel_osc.sv      real-number model of the Kasel oscillator
// ------------------------------------------------------------------------------------------------
`timescale 1ps / 1fs

module kasel_osc #(
    // Tank at the reference point, from the model bench's block runs
    parameter real T_REF_C   = 27.0,
    parameter real VDD_REF_V = 1.80,
    parameter real L_H       = 4.536e-9,    // coil series inductance
    parameter real RL_OHM    = 6.6,         // coil series loss and tank routes
    parameter real RL_TC     = 3.5e-3,      // per K
    parameter real C_COIL_F  = 53.8e-15,
    parameter real C_FIX_F   = 700e-15,     // core, buffer and bank at code 0, driven
    parameter real C_FIX_DV  = 0.0,         // F/V
    parameter real C_FIX_DT  = 0.0,         // F/K
    parameter real C0_F      = 10e-15,      // bit increments, on less off
    parameter real C1_F      = 20e-15,
    parameter real C2_F      = 40e-15,
    parameter real C3_F      = 80e-15,
    parameter real C4_F      = 160e-15,
    parameter real C5_F      = 320e-15,
    parameter real C_BIT_TC  = 0.0,         // per K, every bit
    parameter real HARM      = 0.0,         // sum of n / (n^2 - 1) (I_n / I_1)^2 of the core
    parameter real PHASE0    = 0.0          // div16's starting phase, in cycles
) (
    input  logic [5:0] code,
    input  real        vdd,
    input  real        temp,
    output real        f_hz,
    output logic       div16
);
    localparam real PI = 3.14159265358979;

    real c_bit [6];
    real c_total, rl, w2, w, q;

    // Tank capacitance and loss at (code, vdd, temp)
    always @* begin
        c_bit[0] = C0_F;
        c_bit[1] = C1_F;
        c_bit[2] = C2_F;
        c_bit[3] = C3_F;
        c_bit[4] = C4_F;
        c_bit[5] = C5_F;
        c_total = C_FIX_F + C_FIX_DV * (vdd - VDD_REF_V) + C_FIX_DT * (temp - T_REF_C) + C_COIL_F;
        for (int i = 0; i < 6; i++)
            if (code[i])
                c_total = c_total + c_bit[i] * (1.0 + C_BIT_TC * (temp - T_REF_C));
        rl = RL_OHM * (1.0 + RL_TC * (temp - T_REF_C));
    end

    // Im(Y) = 0 with the coil's series loss, less Groszkowski's harmonic shift
    always @* begin
        w2 = 1.0 / (L_H * c_total) - (rl / L_H) ** 2;
        w = (w2 > 0.0) ? $sqrt(w2) : 0.0;
        q = w * L_H / rl;
        if (q > 0.0)
            w = w * (1.0 - HARM / (2.0 * q * q));
        f_hz = w / (2.0 * PI);
    end

    // Divided output, its half period taken from f_hz at each edge
    initial begin
        div16 = 1'b0;
        #(PHASE0 * 8.0e12 / 2.0e9);
        forever begin
            if (f_hz > 0.0)
                #(8.0e12 / f_hz) div16 = ~div16;
            else
                #1000 div16 = div16;
        end
    end
endmodule
