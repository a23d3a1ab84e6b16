# Liberty characteriser
