// ------------------------------------------------------------------------------------------------
// kasel_osc_tb.sv   model frequencies by code and temperature
// ------------------------------------------------------------------------------------------------
`timescale 1ps / 1fs

module kasel_osc_tb;
    `include "kasel_osc_params.svh"

    logic [5:0] code;
    real        vdd, temp, f_hz;
    logic       div16;

    kasel_osc #(
        .T_REF_C(P_T_REF_C), .VDD_REF_V(P_VDD_REF_V),
        .L_H(P_L_H), .RL_OHM(P_RL_OHM), .RL_TC(P_RL_TC), .C_COIL_F(P_C_COIL_F),
        .C_FIX_F(P_C_FIX_F), .C_HARM_F(P_C_HARM_F), .C_FIX_DV(P_C_FIX_DV), .C_FIX_DT(P_C_FIX_DT),
        .C0_F(P_C0_F), .C1_F(P_C1_F), .C2_F(P_C2_F), .C3_F(P_C3_F), .C4_F(P_C4_F), .C5_F(P_C5_F),
        .C_BIT_TC(P_C_BIT_TC), .K_BANK(P_K_BANK)
    ) dut (.code(code), .vdd(vdd), .temp(temp), .f_hz(f_hz), .div16(div16));

    initial begin
        vdd = P_VDD_REF_V;
        temp = P_T_REF_C;
        for (int c = 0; c < 64; c++) begin
            code = c;
            #1;
            $display("model: code %0d f_hz %.9e", c, f_hz);
        end

        code = 32;
        temp = P_TEMP_LOW;
        #1;
        $display("model: drift temp %g f_hz %.9e", temp, f_hz);
        temp = P_TEMP_HIGH;
        #1;
        $display("model: drift temp %g f_hz %.9e", temp, f_hz);
        $finish;
    end
endmodule
