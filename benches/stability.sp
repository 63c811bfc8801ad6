Addaf stability: differential and common-mode loop gain of both amplifiers
* ============================================================================
* stability.sp  Loop gain by Tian probes at codes 0 and 15
* ============================================================================
* Each loop is broken by the zero-valued probes inside mfb_biquad. The
* voltage run writes the driver-side and load-side voltages, the current run
* the current through the break. The post script forms the loop gain.
* The differential and common-mode probes are driven in the same run, which
* halves the operating points. A symmetric biquad keeps the two loops apart.
* With the extracted amplifier the differential margins read 0.1 to 0.5 deg
* lower than from separate runs at tt, the common-mode ones the same.
.include spice/addaf.spice
.include benches/include/harness.inc

.control
set num_threads=1
let supply = @vsup[dc]
alter @vsigp[acmag] = 0
alter @vsign[acmag] = 0

foreach section 1 2
  foreach band 0 1
    foreach trim 0 15
      let pin_range = $band
      let pin_code = $trim
.include benches/include/pins.inc
      set tag = bq{$section}_r{$band}_c{$trim}
      if $section = 1
        set loadp = xdut.midp
        set loadn = xdut.midn
      else
        set loadp = outp
        set loadn = outn
      end

* ----------------------------------------------------------------------------
* Differential loop, at the amplifier outputs
* ----------------------------------------------------------------------------
      alter @v.xdut.xbq{$section}.vdmprobep[acmag] = 0.5
      alter @v.xdut.xbq{$section}.vdmproben[acmag] = -0.5
      alter @v.xdut.xbq{$section}.vcmprobe[acmag] = 1
      ac dec 40 100k 10g
      let va = v(xdut.xbq{$section}.ampoutp) - v(xdut.xbq{$section}.ampoutn)
      let vb = v({$loadn}) - v({$loadp})
      wrdata dm_{$tag}_v.dat va vb
      let va = v(xdut.xbq{$section}.cmfb_out)
      let vb = v(xdut.xbq{$section}.cmfb_in)
      wrdata cm_{$tag}_v.dat va vb
      alter @v.xdut.xbq{$section}.vdmprobep[acmag] = 0
      alter @v.xdut.xbq{$section}.vdmproben[acmag] = 0
      alter @v.xdut.xbq{$section}.vcmprobe[acmag] = 0

      alter @i.xdut.xbq{$section}.idmprobep[acmag] = 0.5
      alter @i.xdut.xbq{$section}.idmproben[acmag] = -0.5
      alter @i.xdut.xbq{$section}.icmprobe[acmag] = 1
      ac dec 40 100k 10g
      let is = i(v.xdut.xbq{$section}.vdmprobep) - i(v.xdut.xbq{$section}.vdmproben)
      wrdata dm_{$tag}_i.dat is
      let is = i(v.xdut.xbq{$section}.vcmprobe)
      wrdata cm_{$tag}_i.dat is
      alter @i.xdut.xbq{$section}.idmprobep[acmag] = 0
      alter @i.xdut.xbq{$section}.idmproben[acmag] = 0
      alter @i.xdut.xbq{$section}.icmprobe[acmag] = 0
      destroy all
    end
  end
end
.endc
.end
