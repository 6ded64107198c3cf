(ikadem_rx

  (Description "Test case for the datasheet generator.")

  (Reserved_Parameters
    (AMI_Version (Usage Info) (Type String) (Value "7.1") (Description "IBIS-AMI version"))
    (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))
    (GetWave_Exists (Usage Info) (Type Boolean) (Value True))
    (Ignore_Bits (Usage Info) (Type Integer) (Format Value 1000)))

  (Model_Specific
    (offset_mv (Usage In) (Type Float) (Range 0 -5 5) (Description "input offset (test)"))
    (mode (Usage In) (Type Integer) (List 0 1 2) (Default 1))
    (jitter_ui (Usage In) (Type Float) (Format Corner 0.01 0.02 0.005))
    (cdr
      (kp (Usage In) (Type Float) (Value 0.5))))
)
