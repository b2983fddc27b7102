(niaplex_rx
    (Description "Niaplex receive path from the near pad to the slicer: hybrid, replica and slicer budget. Column own_column of the impulse matrix is the own driver to the near pad. Corner values are tt_25c, ss_105c and ff_m20c; ss_m20c has its own parameter set, whose values AMI_Init returns.")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value False))
        (Max_Init_Aggressors (Usage Info) (Type Integer) (Value 5))
        (Rx_GaussianNoise (Usage Info) (Type Float) (Corner 0.001592 0.001645 0.001573) (Description "slicer input noise, V rms"))
        (Rx_Receiver_Sensitivity (Usage Info) (Type Float) (Corner 0.002632 0.0021 0.00241) (Description "residual slicer offset and half the slicer band, V"))
        (Rx_Rj (Usage Info) (Type Float) (Corner 4e-13 4e-13 4e-13) (Description "random jitter of the sampling clocks, s rms"))
        (Rx_Dj (Usage Info) (Type Float) (Corner 6.934e-13 7.818e-13 6.61e-13) (Description "half the deskew step at the trained code, s"))
        (Rx_DCD (Usage Info) (Type Float) (Corner 1.087e-12 2.339e-12 4.881e-13) (Description "half the gap of ck180 from half a period after ck0, s"))
    )
    (Model_Specific
        (corner (Usage In) (Type String) (List "tt_25c" "ss_105c" "ss_m20c" "ff_m20c") (Default "tt_25c") (Description "parameter set niaplex_rx_CORNER.tab"))
        (own_column (Usage In) (Type Integer) (Range 5 1 5) (Description "column of the own driver to the near pad, 1 to num_aggressors"))
        (table_folder (Usage In) (Type String) (Value "") (Description "folder of the parameter sets; empty for the folder of the library"))
    )
)
