# Column hold capacitors CR and CS, one per side as mirror images
case caparray_column {
    w 5.44 l 5.44 rows 16 cols 2 spacing 0.84
    pattern {RS RS RS RS RS RS RS RS RS RS RS RS RS RS RS RS}
    nets {R CR S CS} bottom VSS dummy ends dummy_net VSS balance 1
}

case caparray_single {
    w 4.0 l 3.0 rows 2 cols 3 spacing 1.0
    pattern {AAA AAA}
    nets {A TOP} bottom BOT dummy unit dummy_net BOT
}

case caparray_interleave {
    w 3.0 l 3.0 rows 2 cols 4 spacing 0.84
    pattern {ABAB BABA}
    nets {A P B N} bottom BOT dummy strip dummy_net DUM balance 1
}

case caparray_centroid {
    w 2.5 l 2.5 rows 4 cols 4 spacing 1.5
    pattern {ABBA BAAB BAAB ABBA}
    nets {A P B N} bottom BOT dummy unit dummy_net BOT balance 1
}

case caparray_small {
    w 1.11 l 1.0 rows 3 cols 3 spacing 0.84
    pattern {AAA AAA AAA}
    nets {A TOP} bottom BOT dummy strip dummy_net BOT
}

case caparray_three {
    w 3.2 l 2.0 rows 3 cols 2 spacing 0.9 strip 1.2
    pattern {AB CA BC}
    nets {A X B Y C Z} bottom BOT dummy ends dummy_net DUM balance 1
}
