# Characterisation corners: name {model-section temperature-C supply-V}.
# The name follows the kit's <process>_<temp>C_<v>v<mv> form.
set corners {
  tt_025C_1v80 {tt 25 1.80}
  ss_100C_1v60 {ss 100 1.60}
  ff_100C_1v95 {ff 100 1.95}
}
