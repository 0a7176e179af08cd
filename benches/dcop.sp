bedpam dcop: saturation margins of the biased devices at the balanced operating point
.include $ROOT/spice/bedpam.spice
.include $ROOT/benches/fixture.spice

* inputs at their common mode
vsrc_msb_p src_msb_p 0 1.2
vsrc_msb_n src_msb_n 0 1.2
vsrc_lsb_p src_lsb_p 0 1.2
vsrc_lsb_n src_lsb_n 0 1.2

.control
op
let worst = 1e9

* receiver pairs and tails
foreach rx xrx_msb xrx_lsb
  foreach device xm1 xm2 xm4
    let margin = 1e3*(abs(@m.xdut.{$rx}.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$rx}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "$rx $device margin $&margin mV"
    if margin < worst
      let worst = margin
    end
  end
end

* converter pairs, tails and mirror loads
foreach lane xconv_a_msb xconv_a_lsb xconv_b_msb xconv_b_lsb
  foreach device xm1 xm2 xm5
    let margin = 1e3*(abs(@m.xdut.xcore.{$lane}.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.{$lane}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "$lane $device margin $&margin mV"
    if margin < worst
      let worst = margin
    end
  end
  foreach device xm3 xm4
    let margin = 1e3*(abs(@m.xdut.xcore.{$lane}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.{$lane}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo "$lane $device margin $&margin mV"
    if margin < worst
      let worst = margin
    end
  end
end
echo "margin_mv = $&worst"
.endc
.end
