* dhole-biquad headroom: VDS - VDSAT of the cascodes and their gate generators at the operating point, then the hd3 run with the stage tails' least margin (schematic core)

.include build/dhole_biquad.spice
.include benches/common.inc

vsrc vsig 0 dc {vcm_in} sin({vcm_in} 50m 5meg 0 0 0)
vten test_en 0 0

* Devices are probed by name, which only the schematic core keeps, so this bench
* runs with signoff sim --schematic. Each device's margin is echoed to the log as
* "margin BLOCK DEVICE MV" (VSD - |VDSAT| for PMOS), and only the least of each
* block is printed as a figure.
.control
op
let iref_ua = abs(@m.xdut.xbias.xmref.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
print iref_ua

* both stages
* Mbp is triode on purpose (it sets the VSD under Mbpc), so it is echoed under
* "triode" and left out of the least.
foreach stage xa xb
    let least = 1e6
    foreach device mcx mcy mndc mdownc mpbnc mpbn mbias mgsn
        let margin = 1000 * (@m.xdut.xcore.{$stage}.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.{$stage}.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
        echo margin ota_$stage $device $&margin
        if margin < least
            let least = margin
        end
    end
    foreach device mncas
        let margin = 1000 * (@m.xdut.xcore.{$stage}.x{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.{$stage}.x{$device}.msky130_fd_pr__nfet_01v8[vdsat])
        echo margin ota_$stage $device $&margin
        if margin < least
            let least = margin
        end
    end
    foreach device mfoldx mfoldy mbpc mgs mgsd mbn mcmp mcmn mpd
        let margin = 1000 * (@m.xdut.xcore.{$stage}.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] - abs(@m.xdut.xcore.{$stage}.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
        echo margin ota_$stage $device $&margin
        if margin < least
            let least = margin
        end
    end
    foreach device mbp
        let margin = 1000 * (@m.xdut.xcore.{$stage}.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] - abs(@m.xdut.xcore.{$stage}.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
        echo triode ota_$stage $device $&margin
    end
    foreach device mtail mnd mdown
        let margin = 1000 * (@m.xdut.xcore.{$stage}.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.{$stage}.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
        echo held ota_$stage $device $&margin
    end
    foreach device mloadx mloady
        let margin = 1000 * (@m.xdut.xcore.{$stage}.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] - abs(@m.xdut.xcore.{$stage}.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
        echo held ota_$stage $device $&margin
    end
    let least_$stage = least
end
let least_ota_a_mv = least_xa
let least_ota_b_mv = least_xb

* dac, NMOS bits 0, 2 and 4, PMOS bits 1, 3 and 5
* Mcasx carries current only while its bit is on, so it is judged only then.
let least = 1e6
foreach bit 0 2 4
    foreach device mcasd mcaso
        let margin = 1000 * (@m.xdut.xdac.x{$device}{$bit}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xdac.x{$device}{$bit}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
        echo margin dac $device$bit $&margin
        if margin < least
            let least = margin
        end
    end
    let margin = 1000 * (@m.xdut.xdac.xmcasx{$bit}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xdac.xmcasx{$bit}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    let level = v(code$bit) / v(vdd)
    if level > 0.5
        echo margin dac mcasx$bit $&margin
        if margin < least
            let least = margin
        end
    else
        echo off dac mcasx$bit $&margin
    end
    foreach device mdiode mmain
        let margin = 1000 * (@m.xdut.xdac.x{$device}{$bit}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xdac.x{$device}{$bit}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
        echo held dac $device$bit $&margin
    end
end
foreach bit 1 3 5
    foreach device mcasd mcaso
        let margin = 1000 * (@m.xdut.xdac.x{$device}{$bit}.msky130_fd_pr__pfet_01v8_lvt[vds] - abs(@m.xdut.xdac.x{$device}{$bit}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
        echo margin dac $device$bit $&margin
        if margin < least
            let least = margin
        end
    end
    let margin = 1000 * (@m.xdut.xdac.xmcasx{$bit}.msky130_fd_pr__pfet_01v8_lvt[vds] - abs(@m.xdut.xdac.xmcasx{$bit}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    let level = v(code$bit) / v(vdd)
    if level > 0.5
        echo margin dac mcasx$bit $&margin
        if margin < least
            let least = margin
        end
    else
        echo off dac mcasx$bit $&margin
    end
    foreach device mdiode mmain
        let margin = 1000 * (@m.xdut.xdac.x{$device}{$bit}.msky130_fd_pr__pfet_01v8[vds] - abs(@m.xdut.xdac.x{$device}{$bit}.msky130_fd_pr__pfet_01v8[vdsat]))
        echo held dac $device$bit $&margin
    end
end
foreach device mtap
    let margin = 1000 * (@m.xdut.xdac.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xdac.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    echo margin dac $device $&margin
    if margin < least
        let least = margin
    end
end
foreach device mncas
    let margin = 1000 * (@m.xdut.xdac.x{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xdac.x{$device}.msky130_fd_pr__nfet_01v8[vdsat])
    echo margin dac $device $&margin
    if margin < least
        let least = margin
    end
end
foreach device mpcas mcopy
    let margin = 1000 * (@m.xdut.xdac.x{$device}.msky130_fd_pr__pfet_01v8[vds] - abs(@m.xdut.xdac.x{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
    echo margin dac $device $&margin
    if margin < least
        let least = margin
    end
end
let least_dac_mv = least

* bias; a column is judged by its top device, the one that saturates
let least = 1e6
foreach device mc1 mc2 mpbn_0
    let margin = 1000 * (@m.xdut.xbias.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xbias.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    echo margin bias $device $&margin
    if margin < least
        let least = margin
    end
end
foreach device mnb
    let margin = 1000 * (@m.xdut.xbias.x{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.x{$device}.msky130_fd_pr__nfet_01v8[vdsat])
    echo margin bias $device $&margin
    if margin < least
        let least = margin
    end
end
foreach device mp1c mp2c mrefc mfolc mpb mnbp
    let margin = 1000 * (@m.xdut.xbias.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] - abs(@m.xdut.xbias.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo margin bias $device $&margin
    if margin < least
        let least = margin
    end
end
foreach device m1_0_0 m2_0_0
    let margin = 1000 * (@m.xdut.xbias.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xbias.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    echo held bias $device $&margin
end
foreach device mp1 mp2 mref mfol
    let margin = 1000 * (@m.xdut.xbias.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] - abs(@m.xdut.xbias.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo held bias $device $&margin
end
let least_bias_mv = least
print least_ota_a_mv least_ota_b_mv least_dac_mv least_bias_mv

* stage tails over the input swing
save v(vout)
save @m.xdut.xcore.xa.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xa.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xb.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xb.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 0.1n 1.4u 0 0.1n
let tail_a = @m.xdut.xcore.xa.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xa.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tail_b = @m.xdut.xcore.xb.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xb.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran least_tail_a min tail_a from=0.6u to=1.4u
meas tran least_tail_b min tail_b from=0.6u to=1.4u
let tail_margin_mv = 1000 * min(least_tail_a, least_tail_b)
print tail_margin_mv
write headroom.raw v(vout)
.endc
