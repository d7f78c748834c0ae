# Measurement test cases

## 1 Origin

The text files here are ngspice-45 wrdata output, written with `wr_singlescale` and `wr_vecnames` by the four decks beside them. Each deck is run from this folder with `ngspice -b DECK.sp` and needs no PDK models. Controlled sources stand in for the balun because the cases test the measurement code alone. The tests in test_measure.py, test_stab.py and test_model.py compare the figures with closed-form answers from the element values in the decks.

The following table lists the cases.

| Deck | Files written | Known answer |
|---|---|---|
| controlled_balun.sp | controlled_balun_ac.txt (ac, 2.2 to 2.8 GHz, 25 points) | gain 3.4 and −3.4 at the pin, 27 GHz pole on OUTN, 0.2 pF across the 50 ohm input |
| controlled_balun.sp | controlled_balun_main.txt (transient, 12.3 ns, 20 ps steps) | 20 mV peak 2.5 GHz source behind 50 ohm, same balun |
| matched_load.sp | matched_load_ac.txt, matched_load_noise.txt | noiseless 50 ohm port into a 50 ohm load at 290 K, so the noise figure is 3.01 dB |
| stab_twoports.sp | stab_unilateral_1.txt, stab_unilateral_2.txt (ac, 0.1 to 20 GHz, 10 points a decade) | 40 mS transconductor, 75 ohm in, 300 ohm out, so S11 = 0.2, S22 = 0.5 and mu = 2 |
| stab_twoports.sp | stab_negative_1.txt, stab_negative_2.txt | the same with -100 ohm in, so S11 = 3 and mu = -2 |
| stab_twoports.sp | stab_shunt_c_1.txt, stab_shunt_c_2.txt | 1 pF across the 300 ohm output, so mu = 1/\|S22\| falls towards 1 at 20 GHz |
| stab_twoports.sp | stab_series_c_1.txt, stab_series_c_2.txt | 1 pF in series with the 300 ohm output, so mu falls towards 1 at 0.1 GHz |
| model_network.sp | model_network/drive_in.txt, drive_p.txt, drive_n.txt, app/ac.txt (ac, 2.2 to 2.8 GHz, 49 points) and op.txt | linear network with the model's parameters in closed form: gin 25 mS, gm1 21 mS with an 8 ps pole, k 0.9, gm2 70 mS with a 10 ps pole, OUTP 160 ohm and 0.25 pF, OUTN 55 ohm and 0.7 pF |

## 2 Flow cases

The flow_* files are OpenROAD and KLayout output of orgbal_seq, written by `make_flow_cases.sh` beside them after `make flow`. test_flow.py reads them with the flow measurement.

| File | Known answer |
|---|---|
| flow_drt_iter0.rpt | one detailed-route iteration without cell padding, 11 markers |
| flow_drc_two.lyrdb | the platform's KLayout deck on two 0.10 um li1 shapes 0.10 um apart, 3 items |
| flow_drc_clean.lyrdb | the same deck on one legal shape, 0 items |
| flow_check_setup_unclocked.txt | check_setup output with the clock left out of the SDC |
| flow_report.json | the size metrics of the final report |

## 3 Extraction case

fingers_extracted.spice is written by hand in the form of Magic's flat extraction: two fingers of one nfet drawn with their source and drain swapped, two fingers of other widths that must stay apart, a shorted pfet dummy, two MIM units and one wiring capacitor. test_fingers.py merges it with orgbal.fingers.

## 4 Layout

An ac file has one header line, the scale `frequency`, and two columns (real and imaginary) for each vector. The header repeats each vector name, so five vectors give 11 names and 11 columns. A stab file pair holds one AC run with port 1 driven (`_1`) and one with port 2 driven (`_2`), each with the pin voltage and current, the differential output voltage and the current into OUTP. The model_network folder holds one file for each drive of the model bench (the pin, OUTP or OUTN at 1 V AC with the other two pins at AC ground), each with the currents into the three pins, and op.txt with the output levels of the application copy. A transient file has the scale `time` and one column for each vector, and a noise file has `frequency`, `inoise_spectrum` and `onoise_spectrum`. Every data line ends in a space.

## 5 Resistor temperature

In ngspice-45 a resistor given the instance parameter `temp=16.85` makes thermal noise at 317 K (the instance temperature plus the nominal 27 C) at every circuit temperature. The benches therefore make the port resistor noiseless (`noisy=0`), and the measurement adds the source's noise at 290 K. matched_load.sp does the same, and sets the load to 290 K with `dtemp=-10.15` from the default 27 C.
