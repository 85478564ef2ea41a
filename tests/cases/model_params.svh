// Round numbers for the model's known-answer case (tests/cases/model_check.sv), not a corner's fit.
localparam real F_FREE_HZ = 2.44e9;
localparam real A_OSC_V = 1.5;
localparam real TAU_OSC_S = 5e-9;
localparam real PH_REF_DEG = 30.0;
localparam real K_INJ = 0.2;
localparam real W_L_RAD_S = 6.283185307e8;
localparam real LOSS_DB = 1.0;
localparam real R_D_OHM = 100.0;
localparam real TAU_BIAS_S = 40e-9;
localparam real I_PD_A = 1e-8;
localparam real I_BIAS_A = 5e-4;
localparam real I_INJ_A = 4.5e-3;
localparam real I_LOCK_A = 3.2e-2;
