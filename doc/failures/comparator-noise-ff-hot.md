# Comparator noise at ff_hot

The first full sign-off run estimated 464 uVrms for one CDS pair at ff_hot against the 400 uVrms limit (365 at tt). The comparator gave 435 uVrms of it: the input pair and the D1 diode load made about 40% and 20% of the weighted output noise, the tail 11% (stage 2 reads D1 alone), and the output integrated for only 296 ns. Stage 1 now runs at 2 uA, so each diode load carries about 1 uA, with the diode loads doubled so that the common-source device, three units against the diode's two, still carries 1.5 uA at balance; and the band-limiting capacitor grew from about 64 fF to 80 fF. The noise bench then gave 386 uVrms at ff_hot and 266 uVrms at ss_cold, with stage 2 steps of 0.41 to 0.67%, at 3.3 uW more column power.
