# Sequencer synthesis to sg13g2 standard cells
yosys -import

set liberty $::env(LIBERTY)
set build $::env(BUILD)

# Map to the kit's cells
read_liberty -lib -overwrite -setattr liberty_cell $liberty
read_slang rtl/sequencer.sv
synth -top sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Buffer every clock pin
# A slow edge at a flop's own clock inverter opens master and slave together,
# and the flop can then toggle on both edges.
setattr -set clkbuf_sink 1 =sg13g2_dfrbpq_1/w:CLK
clkbufmap -buf sg13g2_buf_4 X:A

# Buffer outputs that share a driver, so no jumper is written
insbuf -buf sg13g2_buf_1 A X
tee -o $build/sequencer.stat stat -liberty $liberty

# Write the cells in the kit's SPICE port order
read_verilog -lib -overwrite $build/cell_stubs.v
write_verilog -noattr $build/sequencer.v
write_json $build/sequencer.json
write_spice -big_endian $build/sequencer.raw.spice
