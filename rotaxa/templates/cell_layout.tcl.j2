# {{ name }} layout, {{ width }} um x {{ height }} um
set folder [file dirname [file normalize [info script]]]

proc place {instance device x y width height w l nf} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $instance w $w l $l nf $nf guard 0 topc 1 botc 0 \
        full_metal 1 viasrc 100 viadrn 100 viagate 100
    # check the generator drew the size the plan assumed
    select cell $instance
    set bbox [box values]
    set drawn [list [magic::i2u [lindex $bbox 0]] [magic::i2u [lindex $bbox 1]] \
        [magic::i2u [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] \
        [magic::i2u [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]]
    foreach value $drawn expected [list $x $y $width $height] {
        if {abs($value - $expected) > 0.002} {
            error "$instance drawn at $drawn, planned at $x $y $width $height"
        }
    }
    select clear
}

proc rect {layer x1 y1 x2 y2} {
    # refuse a layer name that paint would only complain about
    if {[lsearch -exact [tech layers *] $layer] < 0} {
        error "unknown layer $layer"
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

if {[catch {
    drc off
    units internal
    snap internal
    load {{ name }}_draft -silent

    # devices
{%- for unit in units %}
    place {{ unit.name }} {{ unit.device }} {{ unit.x }} {{ unit.y }} {{ unit.width }} {{ unit.height }} {{ unit.w }} {{ unit.l }} {{ unit.nf }}
{%- endfor %}

    # rings and wiring
{%- for layer, x1, y1, x2, y2 in rectangles %}
    rect {{ layer }} {{ x1 }} {{ y1 }} {{ x2 }} {{ y2 }}
{%- endfor %}

    # Flatten, so that the GDS holds one cell and no generated device cell whose name
    # could clash with another cell's.
    flatten {{ name }}
    load {{ name }}
    cellname delete {{ name }}_draft

    # ports
{%- for port, index, layer, x1, y1, x2, y2 in labels %}
    pin {{ port }} {{ index }} {{ layer }} {{ x1 }} {{ y1 }} {{ x2 }} {{ y2 }}
{%- endfor %}

    # write
    cd $folder
    save {{ name }}
    gds write {{ name }}
    if {[feedback count] > 0} {
        feedback find 1
        error "GDS output reported [feedback count] problems, first: [feedback why]"
    }
} message]} {
    puts stderr "layout failed: $message"
    exit 1
}
puts "layout written: [file join $folder {{ name }}.gds]"
quit -noprompt
