* TRIM SEARCH STEPS
* Control lines, included inside a .control block: by search.spice once before a deck's own analyses, or by
* a deck in a loop over conditions. They leave trim_code and trim_found set and the code pins at the last
* code compared, and change no parameter, so a source altered before them keeps its value.

* Every $ follows = or ( because ngspice strips " $" as a comment in an included file, even here.
* Comparisons are written gt, le, eq and ne because > and < redirect a command's output.

* SUCCESSIVE APPROXIMATION
set trim_code=0
set trim_found=1
foreach trim_weight 16 8 4 2 1
  let trim_try=$trim_code+$trim_weight
  set trim_try="$&trim_try"
  * The code pins' sources are altered in place: alterparam would need a reset, which reads the whole
  * circuit and the kit's models again for each comparison, and gives the same operating point.
  let trim_bit=floor($trim_try/16)-2*floor($trim_try/32)
  alter @ecode4[gain]=trim_bit
  let trim_bit=floor($trim_try/8)-2*floor($trim_try/16)
  alter @ecode3[gain]=trim_bit
  let trim_bit=floor($trim_try/4)-2*floor($trim_try/8)
  alter @ecode2[gain]=trim_bit
  let trim_bit=floor($trim_try/2)-2*floor($trim_try/4)
  alter @ecode1[gain]=trim_bit
  let trim_bit=floor($trim_try/1)-2*floor($trim_try/2)
  alter @ecode0[gain]=trim_bit

  * ngspice returns a single point for "ac lin 2", so three are run and the middle one is not used.
  ac lin 3 10meg 250meg

  * The including deck must save inp, inn, outp and outn. A gain that is not a number leaves trim_valid at 0.
  let trim_gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  let trim_above = trim_gain[2] gt (trim_gain[0] - 3)
  let trim_valid = trim_above + (trim_gain[2] le (trim_gain[0] - 3))
  set trim_above="$&trim_above"
  set trim_valid="$&trim_valid"
  destroy

  if ($trim_valid eq 0)
    set trim_found=0
  end
  if ($trim_above eq 0)
    set trim_code=$trim_try
  end
end

* CHECK OF THE CODE AND CODE + 1
foreach trim_offset 0 1
  let trim_try=$trim_code+$trim_offset
  set trim_try="$&trim_try"
  if ($trim_try gt 31)
    set trim_found=0
  else
    let trim_bit=floor($trim_try/16)-2*floor($trim_try/32)
    alter @ecode4[gain]=trim_bit
    let trim_bit=floor($trim_try/8)-2*floor($trim_try/16)
    alter @ecode3[gain]=trim_bit
    let trim_bit=floor($trim_try/4)-2*floor($trim_try/8)
    alter @ecode2[gain]=trim_bit
    let trim_bit=floor($trim_try/2)-2*floor($trim_try/4)
    alter @ecode1[gain]=trim_bit
    let trim_bit=floor($trim_try/1)-2*floor($trim_try/2)
    alter @ecode0[gain]=trim_bit
    ac lin 3 10meg 250meg
    let trim_gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
    let trim_above = trim_gain[2] gt (trim_gain[0] - 3)
    let trim_valid = trim_above + (trim_gain[2] le (trim_gain[0] - 3))
    set trim_above="$&trim_above"
    set trim_valid="$&trim_valid"
    destroy

    if ($trim_valid eq 0)
      set trim_found=0
    end
    if ($trim_above ne ($trim_offset))
      set trim_found=0
    end
  end
end
