# The library: cell name -> generator call (name is inserted as first argument)
set cells [dict create \
    dotaper_inv_hv_1   {draw_inv 1 inv} \
    dotaper_inv_hv_2   {draw_inv 2 inv} \
    dotaper_inv_hv_3   {draw_inv 3 inv} \
    dotaper_inv_hv_4   {draw_inv 4 inv} \
    dotaper_inv_hv_6   {draw_inv 6 inv} \
    dotaper_inv_hv_8   {draw_inv 8 inv} \
    dotaper_inv_hv_12  {draw_inv 12 inv} \
    dotaper_inv_hv_16  {draw_inv 16 inv} \
    dotaper_tiehi_hv   {draw_inv 1 tiehi} \
    dotaper_tielo_hv   {draw_inv 1 tielo} \
    dotaper_tap_hv     {draw_tap} \
    dotaper_fill_hv_1  {draw_fill 1} \
    dotaper_fill_hv_2  {draw_fill 2} \
    dotaper_fill_hv_4  {draw_fill 4} \
    dotaper_decap_hv_9  {draw_decap 3} \
    dotaper_decap_hv_16 {draw_decap 7} \
    dotaper_buf_hv_1   {draw_stages {{1 0.45} {1 0.45}}} \
    dotaper_buf_hv_2   {draw_stages {{1 0.45} {2 0.45}}} \
    dotaper_buf_hv_4   {draw_stages {{1 0.45} {4 0.45}}} \
    dotaper_buf_hv_8   {draw_stages {{2 0.45} {8 0.45}}} \
    dotaper_buf_hv_16  {draw_stages {{4 0.45} {16 0.45}}} \
    dotaper_dly_hv_1   {draw_stages {{1 2.0} {1 0.45}}} \
    dotaper_dly_hv_2   {draw_stages {{1 2.0} {1 0.45} {1 2.0} {1 0.45}}} \
    dotaper_dly_hv_3   {draw_stages {{1 2.0} {1 0.45} {1 2.0} {1 0.45} {1 2.0} {1 0.45}}} \
    dotaper_dly_hv_4   {draw_stages {{1 2.0} {1 0.45} {1 2.0} {1 0.45} {1 2.0} {1 0.45} {1 2.0} {1 0.45}}} \
    dotaper_dlygate_hv {draw_stages {{1 0.45} {1 2.0} {1 2.0} {1 0.45}}} \
    dotaper_mux2_hv    {draw_mux2} \
    dotaper_dly_prog_hv {draw_dlyprog 2} \
]
