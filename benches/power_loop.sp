* power_loop: the power sweep with the largest supply loop and the least decoupling stated
.include benches/power.sp
.param supply_loop_l=0.5n supply_decap_w=50u
