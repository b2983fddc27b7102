| Known-answer case for the ss_m20c file, whose columns are all ss_m20c.
(niaplex_rx
    (Description "test case")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value False))
        (Max_Init_Aggressors (Usage Info) (Type Integer) (Value 5))
        (Rx_GaussianNoise (Usage Info) (Type Float) (Corner 0.0014 0.0014 0.0014))
        (Rx_Receiver_Sensitivity (Usage Info) (Type Float) (Corner 0.0024 0.0024 0.0024))
        (Rx_Rj (Usage Info) (Type Float) (Corner 3.4e-13 3.4e-13 3.4e-13))
        (Rx_Dj (Usage Info) (Type Float) (Corner 5.4e-13 5.4e-13 5.4e-13))
        (Rx_DCD (Usage Info) (Type Float) (Corner 7.4e-13 7.4e-13 7.4e-13))
    )
    (Model_Specific
        (corner (Usage In) (Type String) (Corner "ss_m20c" "ss_m20c" "ss_m20c"))
        (own_column (Usage In) (Type Integer) (Range 5 1 5))
        (table_folder (Usage In) (Type String) (Value ""))
    )
)
