from rioloop.extract.extract import main

raise SystemExit(main())
