# Comparator layout: two grounds on one substrate

The first extraction of the drawn comparator did not match its schematic: port GNDA carried the bodies of two more sg13_hv_nmos devices than the schematic gave it, and GNDA2 two fewer. The schematic put the bodies of the common-source device M8 and the auto-zero switch M12 on GNDA2 and every other NMOS body on GNDA, but all NMOS devices sit in the one p-substrate, and a cell whose substrate is tapped by two grounds shorts them. The interleaved mirror (M5, M4, M8, M4, M5) cannot give M8 a body apart from M4's anyway. The substrate is now tapped by GNDA alone, and the schematic puts the bodies of M8 and M12 on GNDA; their sources and C1 stay on GNDA2. The column joins the two grounds, so only the stage 2 bench sees a difference: the current of OUT's junctions and wiring to the substrate now returns through GNDA instead of GNDA2 (design note: Comparator layout: coupling into OUT, D1 and the inputs).

A second mismatch in the same round was the script's own: the mirror's units were drawn once for each entry and again for each m, so M4, M5 and M8 came out at twice and three times their width. Each entry of the NMOS row is now one unit.
