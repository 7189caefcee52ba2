# Trim range nearly used up at ss, 85 C

In the full sign-off run on 27f35e7, the search at ss, 85 C landed on code 30, and code 31 gave only 250.08 MHz, while tt at 27 C used code 14 instead of the planned 12. The node capacitance was about 4 % above what 250 MHz at code 12 needs.

The integrating capacitors were made 5 % smaller (X 24.2 um, Y 22.9 um a side). In the run on cb182ed tt uses code 11, ss at 85 C uses code 24, and code 31 there reaches 262.7 MHz. Extracted node capacitance will take part of that margin, which the rows on the extracted core must show.
