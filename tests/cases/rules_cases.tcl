# Rule script test cases

proc um {value} {
    return [format %.3fum $value]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc finish {name} {
    select top cell
    gds write $name
    puts "cases: wrote $name.gds"
}

# Clean, each rule met with some margin
load rules_clean
paint_box ndiff 0 0 1 1
paint_box psd 19.5 0 20.5 1
paint_box metal1 0 10 5 11
paint_box metal1 0 11.3 5 11.6
paint_box metal3 0 20 5 20.5
paint_box metal3 0 20.8 5 21.1
paint_box metal2 0 30 12 42
paint_box metal2 12.7 30 24.7 42
paint_box metal7 0 50 6 110
paint_box metal7 11.5 50 17.5 110
finish rules_clean

# N+ area whose far corner lies 21 um from the tie
load rules_lub
paint_box ndiff 0 0 1 1
paint_box psd 21 0 22 1
finish rules_lub

# Metal1 line 1 um wide with a neighbour 0.2 um away over 5 um
load rules_metal1
paint_box metal1 0 0 5 1
paint_box metal1 0 1.2 5 1.5
finish rules_metal1

# Metal3 line 0.5 um wide with a neighbour 0.22 um away over 5 um
load rules_metal3
paint_box metal3 0 0 5 0.5
paint_box metal3 0 0.72 5 1.02
finish rules_metal3

# Two Metal2 plates of 12 um, 0.5 um apart
load rules_plate
paint_box metal2 0 0 12 12
paint_box metal2 12.5 0 24.5 12
finish rules_plate

# TopMetal2 lines 6 um wide and 60 um long, 4 um apart
load rules_topmetal
paint_box metal7 0 0 6 60
paint_box metal7 10 0 16 60
finish rules_topmetal

puts "cases: done"
quit -noprompt
