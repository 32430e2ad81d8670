# Logic bench: vvp crashed on an array element as a task output

The first run of the logic bench stopped with a segmentation fault in vvp as soon as the exhaustive search began. The search passed an element of the real array of full scales as the output argument of an automatic task. The task now returns into a local real, which is copied into the array.
