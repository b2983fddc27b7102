| Known-answer case for reading reserved values at each IBIS column: every value differs.
(niaplex_rx
    (Description "test case")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value False))
        (Max_Init_Aggressors (Usage Info) (Type Integer) (Value 5))
        (Rx_GaussianNoise (Usage Info) (Type Float) (Corner 0.0011 0.0012 0.0013))
        (Rx_Receiver_Sensitivity (Usage Info) (Type Float) (Corner 0.0021 0.0022 0.0023))
        (Rx_Rj (Usage Info) (Type Float) (Corner 3.1e-13 3.2e-13 3.3e-13))
        (Rx_Dj (Usage Info) (Type Float) (Corner 5.1e-13 5.2e-13 5.3e-13))
        (Rx_DCD (Usage Info) (Type Float) (Corner 7.1e-13 7.2e-13 7.3e-13))
    )
    (Model_Specific
        (corner (Usage In) (Type String) (Corner "tt_25c" "ss_105c" "ff_m20c"))
        (own_column (Usage In) (Type Integer) (Range 5 1 5))
        (table_folder (Usage In) (Type String) (Value ""))
    )
)
