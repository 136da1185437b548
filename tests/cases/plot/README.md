Inputs of tests/plot.test, typed in for it. Each folder is laid out like a run folder of
`signoff run` (spec/BENCH/CORNER with command.log, header.spice and a waveform .txt), so that
doc/plot.tcl reads it as it reads build/signoff/dewtrip. The figures are round numbers and the
waveforms a few points each; none of these files is simulator output.
