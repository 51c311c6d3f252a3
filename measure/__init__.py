"""NEEDA measurement code: reads what a bench's ngspice deck wrote in its run folder
and prints figures as "name = number" lines for the sign-off tool.

Modules (each with a CLI, ``python3 -m measure.X --help``):
    sparam    S21/S11/S22 at 2.45 GHz and the gain steps, from sparam_code0..3.s2p
    stab      Rollett K and |Delta| over every stab_*.s2p
    loop      loop gain and phase margin from Tian's probe (loop_NAME_v/_i.txt)
    envelope  wake-up time: envelope of a 2.45 GHz tone entering +-1 dB of its final value
    quiet     greatest peak-to-peak of probed nodes at the end of a transient
    gain      pin-to-pin gain at 2.45 GHz from a transient
    power     mean supply power over a window
    testmode  test-mode gain estimate against the pin-to-pin gain
    compress  output 1 dB compression point from stepped tone levels
Shared code:
    readers   strict readers for ngspice's wrdata and wrs2p files
    tone      least-squares amplitude and phase of one tone on a non-uniform time grid
    cli       common command-line handling (run folder, figure lines, failure)
"""
