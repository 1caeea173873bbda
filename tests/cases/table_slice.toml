# Grid of the table slice that the tests read
corners = ["tt"]
temperatures = [27]
vds = [0.1, 1.5, 2.0, 2.5, 3.0, 3.6]
vsb = [0.0, 0.25, 0.5, 1.0, 1.5]

[devices.sg13_hv_nmos]
polarity = "n"
lengths = [0.5, 2.0]

[devices.sg13_hv_pmos]
polarity = "p"
lengths = [0.5, 2.0]
