* model_deck_untitled.sp  A deck whose first line is a comment
vavdd avdd 0 {vdd}
.end
