* ==============================================================================
* bpf265.spice : filter macro with its wake-up sequencer
* ==============================================================================
* Hand-written. The sequencer runs as compiled SystemVerilog in d_cosim, whose
* model card (bpf_seq_vvp) is given by the deck because it names the build path.
* Bridges are ideal, so kit buffer cells stand between them and every pin.

.subckt bpf265 inp inn outp outn pd clk trim0 trim1 trim2 trim3 ready vdda vssa vddd vssd

* ------------------------------------------------------------------------------
* Digital inputs
* ------------------------------------------------------------------------------
xbuf_pd  pd_buf  pd  vddd vssd sg13g2_buf_1
xbuf_clk clk_buf clk vddd vssd sg13g2_buf_1
aadc [pd_buf clk_buf] [pd_d clk_d] bpf_seq_adc
.model bpf_seq_adc adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
aseq [pd_d clk_d] [ready_d hold_d en_cells_d en_bias_d] bpf_seq_vvp

* ------------------------------------------------------------------------------
* Digital outputs
* ------------------------------------------------------------------------------
adac [ready_d hold_d en_cells_d en_bias_d] [ready_a hold_a en_cells_a en_bias_a] bpf_seq_dac
.model bpf_seq_dac dac_bridge out_low=0 out_high={vddd} t_rise=50p t_fall=50p
xbuf_ready    ready    ready_a    vddd vssd sg13g2_buf_1
xbuf_hold     hold     hold_a     vddd vssd sg13g2_buf_1
xbuf_en_cells en_cells en_cells_a vddd vssd sg13g2_buf_1
xbuf_en_bias  en_bias  en_bias_a  vddd vssd sg13g2_buf_1

* ------------------------------------------------------------------------------
* Filter core
* ------------------------------------------------------------------------------
* The core restores every enable with vdda inverters, so vddd may sit below vdda.
xcore inp inn outp outn en_bias en_cells hold trim0 trim1 trim2 trim3 vdda vssa bpf265_core

.ends bpf265
