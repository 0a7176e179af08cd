* bedpam as its Verilog-A model, with the ports of the transistor level
* the model bench writes the .param values of each corner from its block runs

.subckt bedpam msb_p msb_n lsb_p lsb_n seg_a_msb seg_a_lsb seg_b_msb seg_b_lsb
+ iref pd vdd vdrv vss

nrx_msb msb_p msb_n rx_msb_p rx_msb_n vdd vss rx_msb
nrx_lsb lsb_p lsb_n rx_lsb_p rx_lsb_n vdd vss rx_lsb

* arm B takes the complement by swapped inputs, as in the core
nlane_a_msb rx_msb_p rx_msb_n seg_a_msb pd vdd vdrv vss lane_a_msb
nlane_a_lsb rx_lsb_p rx_lsb_n seg_a_lsb pd vdd vdrv vss lane_a_lsb
nlane_b_msb rx_msb_n rx_msb_p seg_b_msb pd vdd vdrv vss lane_b_msb
nlane_b_lsb rx_lsb_n rx_lsb_p seg_b_lsb pd vdd vdrv vss lane_b_lsb

* the reference input draws its current as the bias cell's diode does
riref iref vss {iref_ohms}

.model rx_msb bedpam_rx gain={rx_msb_gain} limit={rx_msb_limit} pole={rx_msb_pole} drop={rx_msb_drop} offset={rx_msb_offset}
+ r_term={rx_msb_r_term}
.model rx_lsb bedpam_rx gain={rx_lsb_gain} limit={rx_lsb_limit} pole={rx_lsb_pole} drop={rx_lsb_drop} offset={rx_lsb_offset}
+ r_term={rx_lsb_r_term}
.model lane_a_msb bedpam_lane offset={a_msb_offset} vlin={a_msb_vlin} tau={a_msb_tau} shift={a_msb_shift}
+ i_up={a_msb_i_up} i_down={a_msb_i_down}
.model lane_a_lsb bedpam_lane offset={a_lsb_offset} vlin={a_lsb_vlin} tau={a_lsb_tau} shift={a_lsb_shift}
+ i_up={a_lsb_i_up} i_down={a_lsb_i_down}
.model lane_b_msb bedpam_lane offset={b_msb_offset} vlin={b_msb_vlin} tau={b_msb_tau} shift={b_msb_shift}
+ i_up={b_msb_i_up} i_down={b_msb_i_down}
.model lane_b_lsb bedpam_lane offset={b_lsb_offset} vlin={b_lsb_vlin} tau={b_lsb_tau} shift={b_lsb_shift}
+ i_up={b_lsb_i_up} i_down={b_lsb_i_down}
.ends bedpam
