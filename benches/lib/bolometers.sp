* bench bolometers

* four pixel bolometers and the blind one, 10 MOhm each
rbol1 bol1 0 10meg
rbol2 bol2 0 10meg
rbol3 bol3 0 10meg
rbol4 bol4 0 10meg
rblind blind 0 10meg
