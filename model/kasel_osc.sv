// ------------------------------------------------------------------------------------------------
// kasel_osc.sv      real-number model of the Kasel oscillator
// ------------------------------------------------------------------------------------------------
`timescale 1ps / 1fs

module kasel_osc #(
    // Reference point
    parameter real T_REF_C   = 27.0,
    parameter real VDD_REF_V = 1.80,

    // Coil
    parameter real L_H       = 4.5363e-9,   // series inductance
    parameter real RL_OHM    = 6.03,        // series loss
    parameter real RL_TC     = 3.5e-3,      // per K
    parameter real C_COIL_F  = 53.8e-15,

    // Core, buffer and bank at code 0, driven at the oscillation amplitude
    parameter real C_FIX_F   = 1060e-15,    // fundamental alone
    parameter real C_HARM_F  = 35e-15,      // added by the tank's third harmonic
    parameter real C_FIX_DV  = 0.0,         // F/V
    parameter real C_FIX_DT  = 0.0,         // F/K

    // Bank, each bit on less off
    parameter real C0_F      = 8.3e-15,
    parameter real C1_F      = 16.5e-15,
    parameter real C2_F      = 33.0e-15,
    parameter real C3_F      = 66.0e-15,
    parameter real C4_F      = 132.0e-15,
    parameter real C5_F      = 264.0e-15,
    parameter real C_BIT_TC  = 0.0,         // per K
    parameter real K_BANK    = 0.0,         // large-signal change of the core per farad of bank

    parameter real PHASE0    = 0.0          // div16's starting phase, in cycles of 2 GHz / 16
) (
    input  logic [5:0] code,
    input  real        vdd,
    input  real        temp,
    output real        f_hz,
    output logic       div16
);
    localparam real PI = 3.14159265358979;

    real c_bit[6];
    real c_bank, c_total, rl, w2;

    // Tank capacitance and loss at (code, vdd, temp)
    always @* begin
        c_bit[0] = C0_F;
        c_bit[1] = C1_F;
        c_bit[2] = C2_F;
        c_bit[3] = C3_F;
        c_bit[4] = C4_F;
        c_bit[5] = C5_F;
        c_bank = 0.0;
        for (int i = 0; i < 6; i++)
            if (code[i])
                c_bank = c_bank + c_bit[i];
        c_bank = c_bank * (1.0 + C_BIT_TC * (temp - T_REF_C));
        c_total = C_COIL_F + C_FIX_F + C_HARM_F + C_FIX_DV * (vdd - VDD_REF_V)
                + C_FIX_DT * (temp - T_REF_C) + (1.0 + K_BANK) * c_bank;
        rl = RL_OHM * (1.0 + RL_TC * (temp - T_REF_C));
    end

    // Im(Y) = 0 with the coil's series loss
    always @* begin
        w2 = 1.0 / (L_H * c_total) - (rl / L_H) ** 2;
        f_hz = (w2 > 0.0) ? $sqrt(w2) / (2.0 * PI) : 0.0;
    end

    // Divided output, its half period taken from f_hz at each edge
    initial begin
        div16 = 1'b0;
        #(PHASE0 * 8.0e3);
        forever begin
            if (f_hz > 0.0)
                #(8.0e12 / f_hz) div16 = ~div16;
            else
                #1000 div16 = div16;
        end
    end
endmodule
