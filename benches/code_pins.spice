* CODE PINS AT THE CODE FOUND
* Control lines, included after search_steps.spice: they set the code pins to trim_code.
let code_bit=floor($trim_code/16)-2*floor($trim_code/32)
alter @ecode4[gain]=code_bit
let code_bit=floor($trim_code/8)-2*floor($trim_code/16)
alter @ecode3[gain]=code_bit
let code_bit=floor($trim_code/4)-2*floor($trim_code/8)
alter @ecode2[gain]=code_bit
let code_bit=floor($trim_code/2)-2*floor($trim_code/4)
alter @ecode1[gain]=code_bit
let code_bit=floor($trim_code/1)-2*floor($trim_code/2)
alter @ecode0[gain]=code_bit
