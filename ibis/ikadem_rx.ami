(ikadem_rx
  (Description "ikadem receiver slice at the typical corner: the sampling switch's track pole and gains, then the slice's bang-bang clock recovery on the held waveform, with its proportional path, frequency word and sigma-delta.")

  (Reserved_Parameters
    (AMI_Version (Usage Info) (Type String) (Value "7.0"))
    (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))
    (GetWave_Exists (Usage Info) (Type Boolean) (Value True))
    (Ignore_Bits (Usage Info) (Type Integer) (Value 2048)
      (Description "Bits the clock recovery needs to pull in from any starting phase, rounded up. The slowest of 64 starting phases took 1066 bits on the project's trace into the IBIS file's C_comp and input (make ami_jtol on d965513, AMI model)."))
    (Modulation (Usage Info) (Type String) (Value "NRZ"))
    (Rx_Receiver_Sensitivity (Usage Info) (Type Float) (Value 0.0105)
      (Description "Volts at the latch input: the offset held at its cold trim at 27 C (2 mV after trim plus the drift to 95 C taken pro rata, 3.5 mV) and 7 x 1 mV rms input-referred noise, from the model's voltage budget."))
    (Rx_Clock_Recovery_Rj (Usage Info) (Type Float) (Value 1.715e-12)
      (Description "Seconds rms: 0.005488 UI of ring jitter at the corner's codes, from signoff sim signoff/ikadem.toml model --corner typical on 27be122 (model, from a .noise run of one ring stage on the schematic)."))
    (Rx_Clock_Recovery_Dj (Usage Info) (Type Float) (Value 1.240e-11)
      (Description "Seconds peak: the larger bang-bang dither, 0.0397 UI early against 0.0379 UI late, from the same model run (model).")))

  (Model_Specific
    (Track_Bandwidth (Usage In) (Type Float) (Value 16.47e9)
      (Description "Hz: -3 dB bandwidth of the hold node against the pads with three channels tracking, from the ami bench at typical in the CI run of d965513 (transistors, sampler array extracted)."))
    (Track_Gain (Usage In) (Type Float) (Value 0.923)
      (Description "Hold node over pads at 10 MHz while tracking, the pad strap against the termination, from the same ami run (transistors, sampler array extracted)."))
    (Hold_Gain (Usage In) (Type Float) (Value 0.957)
      (Description "Held over tracked differential input of one channel opened by its gate-pulse driver at 27 C, from the same ami run (transistors, sampler array extracted). The model bench gives 0.962 at -40 C and 0.945 at 95 C."))
    (Up_Fraction (Usage In) (Type Float) (Value 6.056e-4)
      (Description "Ring frequency rise while an up vote is held: pump_up_na 91.44 nA times ring_gain_ppm_per_na 6.623, from signoff sim signoff/ikadem.toml model --corner typical on 27be122 (pump and ring DAC decks, schematic)."))
    (Down_Fraction (Usage In) (Type Float) (Value 6.021e-4)
      (Description "Ring frequency fall while a down vote is held: pump_dn_na 90.91 nA times ring_gain_ppm_per_na 6.623, from the same model run (schematic)."))
    (Fine_Step_ppm (Usage In) (Type Float) (Value 678.8)
      (Description "Ring frequency step of one fine code at the trained coarse code 12, from the DAC deck of the same model run (schematic)."))
    (Fine_Start (Usage In) (Type Integer) (Value 138)
      (Description "Fine code that training leaves at typical (trained_fine of the same model run, rx_logic on the model's plant). The frequency word starts at 256 times this code, where the ring runs at one sixteenth of the data rate."))
    (Vote_Latency_Halves (Usage In) (Type Integer) (Value 3)
      (Description "Ring half periods from an edge sample to its pump pulse (capture, early/late gates, pump and the starving node's lag), as the model's loop takes them."))
    (Integral_Latency_Periods (Usage In) (Type Integer) (Value 11)
      (Description "Ring periods from the end of a clk100 word to the first period run at the fine code that its votes give, rx_logic's own latency as the model's loop takes it."))
    (Edge_Noise_mV (Usage In) (Type Float) (Value 1.0)
      (Description "Input-referred rms noise at each edge sample, the model's 1 mV (kT/C, amplifier and StrongARM)."))
    (Seed (Usage In) (Type Integer) (Value 1)
      (Description "Seed of the edge noise generator."))
    (Ring_Offset_ppm (Usage In) (Type Float) (Range 0 -20000 20000)
      (Description "Free-running error of the ring against the data rate at the start word, in ppm."))
    (Frequency_Word (Usage Out) (Type Integer) (Range 35328 0 65280)
      (Description "Integral path's frequency word (fine code and 8 fraction bits) at the end of the call."))
    (Fine_Code (Usage Out) (Type Integer) (Range 138 0 255)
      (Description "Fine code of the last ring period of the call."))))
