(gialt_tx

    (Description "Gialt 16 Gb/s transmitter, three-tap FIR of 64 tail units")

    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0")
            (Description "Version of the IBIS-AMI interface that the model follows."))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_Init applies the taps to the impulse response."))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_GetWave applies the taps to the waveform, with memory across calls."))
        (Max_Init_Aggressors (Usage Info) (Type Integer) (Value 0)
            (Description "Only the victim's column is filtered."))
        (Ignore_Bits (Usage Info) (Type Integer) (Value 2)
            (Description "GetWave starts with two bits of zero history."))
    )

    (Model_Specific
        (tx_pre (Usage In) (Type Integer) (Range 2 0 22)
            (Description "Pre-cursor units, subtracted. pre + post is at most 22."))
        (tx_main (Usage In) (Type Integer) (Range 44 42 64)
            (Description "Main-cursor units, 64 - pre - post."))
        (tx_post (Usage In) (Type Integer) (Range 18 0 22)
            (Description "Post-cursor units, subtracted. pre + post is at most 22."))
    )
)
