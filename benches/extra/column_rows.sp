* column_rows: column DC margin and the TIA with 0 to 8 column sources on at once, today's TIA and with a column bleed

* Eight colsrc cells share the column and the ibias gate line, as eight rows of a future column
* would. Their gates are static, so all of them on is the instant when every row's output is
* high at once, the column's lowest point. A spare colsrc with its own swept column gives the
* stack's saturation voltage. The bleed is the change that an eight-row column needs: a PMOS
* copy of the TIA's pbias line that feeds the column with about four rows' current, so that the
* column's excursion stays centred. It is not part of the IP.

* supply, reference current
vsupply vdd 0 {vdd}
ibias_s 0 ibias 10u
ribias ibias 0 10meg

* TIA on the column, next stage at its output
xtia col out ibias vdd 0 tia
cout out 0 250f
cw_col col 0 1p
isignal 0 col dc 0 ac 1

* eight rows' column sources, each steered by its own gate pin
vgate1 gate1 0 0
vgate2 gate2 0 0
vgate3 gate3 0 0
vgate4 gate4 0 0
vgate5 gate5 0 0
vgate6 gate6 0 0
vgate7 gate7 0 0
vgate8 gate8 0 0
xsource1 col gate1 ibias vdd 0 colsrc
xsource2 col gate2 ibias vdd 0 colsrc
xsource3 col gate3 ibias vdd 0 colsrc
xsource4 col gate4 ibias vdd 0 colsrc
xsource5 col gate5 ibias vdd 0 colsrc
xsource6 col gate6 ibias vdd 0 colsrc
xsource7 col gate7 ibias vdd 0 colsrc
xsource8 col gate8 ibias vdd 0 colsrc

* bleed, 16u/1u against the 10u/1u pbias diode at 50 uA, so about 80 uA. Its source starts at
* 0 V, which holds it off, and is raised to vdd for the second set of runs.
vbleed bleed_vdd 0 0
xbleed col xtia.pbias bleed_vdd vdd sg13_lv_pmos w=16u l=1u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u

* saturation fixture, its own supply and swept column, sharing the ibias line
vfixture fixture_vdd 0 {vdd}
vcolumn fixture_col 0 0.8
xfixture fixture_col fixture_vdd ibias fixture_vdd 0 colsrc

.control
set num_threads=1

* the fixture's saturation voltage, where its current first reaches 99% of its value at 0.8 V
dc vcolumn 0 0.8 2m
let fixture_current = -i(vcolumn)
let current_high = fixture_current[length(fixture_current) - 1]
let current_edge = 0.99*current_high
meas dc saturation_v when fixture_current=current_edge cross=1
let saturation_mv = saturation_v*1e3
echo "saturation_mv = $&saturation_mv"
set saturation = "$&saturation_mv"

* Column, output and transimpedance with 0 to 8 sources on, without and with the bleed. Loop
* state is kept in shell variables, because every analysis starts a new plot.
op
let supply_v = v(vdd)
set supply = "$&supply_v"
foreach bleeding 0 1
  set label = rows
  if $bleeding > 0
    set label = bleed_rows
  end
  let bleed_v = $bleeding*$supply
  alter vbleed dc=$&bleed_v
  foreach gate 1 2 3 4 5 6 7 8
    alter vgate$gate dc=0
  end
  foreach rows 0 1 2 3 4 5 6 7 8
    if $rows > 0
      alter vgate$rows dc=$supply
    end
    op
    let column_mv = v(col)*1e3
    let out_mv = v(out)*1e3
    let margin_mv = column_mv - $saturation
    echo "column_mv_$label$rows = $&column_mv"
    echo "out_mv_$label$rows = $&out_mv"
    echo "margin_mv_$label$rows = $&margin_mv"
    ac dec 20 1meg 10g
    let zt = vm(out)
    let zt_value = zt[0]
    meas ac f3db when zt=zt_value/sqrt(2) fall=1
    let bw_mhz = f3db/1e6
    echo "zt_ohm_$label$rows = $&zt_value"
    echo "bw_mhz_$label$rows = $&bw_mhz"
  end
end
.endc
.end
