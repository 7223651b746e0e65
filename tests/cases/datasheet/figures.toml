# figures of the synthetic run's post logs, by bench and case folder;
# tests/test_datasheet.py writes each table as the post.log of its folder
# and expands sweep into the core bench's p6_c00_dbm to p6_c31_dbm

["chain/tt"]
code = 17
pout6_dbm = -2.2706
rej_untrimmed_dbc = 17.6309
h4_dbc = -17.5336
h5_dbc = -33.0722
h7_dbc = -51.6968
h8_dbc = -20.6681

["chain/slow_hot"]
code = 31
pout6_dbm = -14.7214
rej_untrimmed_dbc = 10.4123
h4_dbc = -7.30353
h5_dbc = -22.7996
h7_dbc = -47.2411
h8_dbc = -26.8334

["chain/tt_bal_db_0.5_bal_deg_1.1_sample_1"]
code = 17
pout6_dbm = -2.37142
rej_untrimmed_dbc = 17.8258
h4_dbc = -17.6703
h5_dbc = -30.5589
h7_dbc = -51.4655
h8_dbc = -20.8079

["chain/tt_bal_db_0.5_bal_deg_1.1_sample_2"]
code = 25
pout6_dbm = -7.12838
rej_untrimmed_dbc = 17.1121
h4_dbc = -13.9512
h5_dbc = -22.1569
h7_dbc = -37.1728
h8_dbc = -26.1803

["chain/tt_lo_0"]
code = 31

["chain/slow_hot_lo_0"]
code = 30

["core/tt"]
optimum_code = 15
pout6_opt_dbm = -3.468
sweep = [-7.968, -7.388, -6.848, -6.348, -5.888, -5.468, -5.088, -4.748, -4.448, -4.188, -3.968, -3.788, -3.648, -3.548, -3.488, -3.468, -3.488, -3.548, -3.648, -3.788, -3.968, -4.188, -4.448, -4.748, -5.088, -5.468, -5.888, -6.348, -6.848, -7.388, -7.968, -8.588]

["core/slow_hot"]
optimum_code = 16
pout6_opt_dbm = -3.468
sweep = [-8.588, -7.968, -7.388, -6.848, -6.348, -5.888, -5.468, -5.088, -4.748, -4.448, -4.188, -3.968, -3.788, -3.648, -3.548, -3.488, -3.468, -3.488, -3.548, -3.648, -3.788, -3.968, -4.188, -4.448, -4.748, -5.088, -5.468, -5.888, -6.348, -6.848, -7.388, -7.968]

["core/tt_pin_-6"]
optimum_code = 15
pout6_opt_dbm = -3.468
sweep = [-7.968, -7.388, -6.848, -6.348, -5.888, -5.468, -5.088, -4.748, -4.448, -4.188, -3.968, -3.788, -3.648, -3.548, -3.488, -3.468, -3.488, -3.548, -3.648, -3.788, -3.968, -4.188, -4.448, -4.748, -5.088, -5.468, -5.888, -6.348, -6.848, -7.388, -7.968, -8.588]

["core/tt_pin_6"]
optimum_code = 16
pout6_opt_dbm = -3.468
sweep = [-8.588, -7.968, -7.388, -6.848, -6.348, -5.888, -5.468, -5.088, -4.748, -4.448, -4.188, -3.968, -3.788, -3.648, -3.548, -3.488, -3.468, -3.488, -3.548, -3.648, -3.788, -3.968, -4.188, -4.448, -4.748, -5.088, -5.468, -5.888, -6.348, -6.848, -7.388, -7.968]
