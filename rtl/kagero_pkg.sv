// Constants of the trim law, shared by the sequencer, the loop bench and the model.
package kagero_pkg;

    // TARGET CROSSOVER
    localparam real FC_TARGET_HZ = 1.7e6;   // closed-loop bandwidth ~2.7 MHz after trim (R13)

    // PUMP RATIO
    localparam real RHO = 0.0178;           // Icp(1) R / VDD: Icp(8) R / VDD = 0.1428 (pfdcp, tt, 2026-12-21)

    // TRIM CONSTANT
    // code = round(K N c25 c75 / (Delta ct^2)), K = 8 pi FC_TARGET Tref / rho
    localparam real TREF_S   = 20.0e-9;     // 50 MHz reference
    localparam real PI       = 3.141592653589793;
    localparam real K_TRIM   = 8.0 * PI * FC_TARGET_HZ * TREF_S / RHO;
    localparam int  K_FRAC   = 8;           // fraction bits of K_FIX
    localparam int  K_W      = 15;          // K below 128
    localparam logic [K_W-1:0] K_FIX = K_W'($rtoi(K_TRIM * 256.0 + 0.5));

endpackage
