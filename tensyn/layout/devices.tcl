# Device cells of a tensyn layout, drawn by the sky130 kit's own generators in Magic.
# Run by devices.py as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc devices.tcl
# with TENSYN_DEVICE_JOBS naming a Tcl file that sets `outdir` and `jobs`, a list of {cell gencell {w l nf|nx}}.
# Each cell is drawn by sky130::<gencell>_draw into a cell of its own name and written as <outdir>/<cell>.gds.
#
# Options common to every device:
#   MOS: no guard ring (guard 0; the layout draws its own rings), poly contacts on top only (topc 1 botc 0),
#        min_allc 0 and min_effl 0.25 so that one row of poly contacts fits at any L (fingers stretched to the
#        pitch of L = 0.25 um below it; floorplan.MIN_EFFL is the same number), full contacts and met1 on
#        source, drain and gate.
#   res_xhigh_po: no guard ring, nx separate bodies side by side (the layout joins them in series).

set mos_options {m 1 guard 0 topc 1 botc 0 min_allc 0 min_effl 0.25 full_metal 1 diffcov 100 polycov 100 \
                 viasrc 100 viadrn 100 viagate 100}
set res_options {m 1 guard 0 snake 0 full_metal 1 vias 1}

proc tensyn_draw {cell gencell sizes} {
    global mos_options res_options
    if {[string match "*_res_*" $gencell]} {
        set asked [dict merge $res_options $sizes]
    } else {
        set asked [dict merge $mos_options $sizes]
    }
    set params [magic::gencell_defaults $gencell sky130 $asked]
    if {[info commands sky130::${gencell}_check] != ""} {
        set params [sky130::${gencell}_check $params]
    }
    # the kit's check clamps sizes it refuses: a clamped size is an error, never a silent change
    foreach key [dict keys $sizes] {
        if {[dict get $params $key] != [dict get $sizes $key]} {
            error "$cell: the generator changed $key from [dict get $sizes $key] to [dict get $params $key]"
        }
    }
    load $cell
    box values 0 0 0 0
    sky130::${gencell}_draw $params
    property gencell $gencell
    property parameters $params
}

if {[catch {source $env(TENSYN_DEVICE_JOBS)} err]} {
    puts stderr "TENSYN-ERROR cannot read the job list: $err"
    quit -noprompt
}
foreach job $jobs {
    lassign $job cell gencell sizes
    if {[catch {tensyn_draw $cell $gencell $sizes} err]} {
        puts stderr "TENSYN-ERROR $cell: $err"
        continue
    }
    if {[catch {gds write [file join $outdir ${cell}.gds]} err]} {
        puts stderr "TENSYN-ERROR $cell: gds write: $err"
        continue
    }
    puts stdout "TENSYN-DEVICE $cell"
}
quit -noprompt
