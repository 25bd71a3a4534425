`define SOPC_T_CK_WL_NS   0.8
`define SOPC_T_REP_NS     0.4
`define SOPC_T_DL0_NS     0.55
`define SOPC_T_DL_STEP_NS 0.09
`define SOPC_T_CUT_NS     0.25
`define SOPC_T_SAE_NS     0.95
`define SOPC_T_DEAD_NS    1.67    // word line held until RMATCH, so most of the pulse builds nothing
`define SOPC_SLEW_MV_NS   800.0
`define SOPC_V_SKEW_MV    60.0
`define SOPC_T_SAE_Q_NS   0.34
