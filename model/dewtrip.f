+timescale+1ns/1ps
rtl/dewtrip_decoder.sv
model/dewtrip.sv
